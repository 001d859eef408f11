# Wake trace against integration method and step, 2026-12-26

The wake bench (benches/wake.sp, `make release-sweep` and the crossings use it) at ss, 1.62 V,
-40 C, no mismatch, SLEEP released 4 ns before the first edge, run by hand with ngspice on the
deck that `signoff sim benches/sweeps.toml wake --corner ss --samples 0` wrote at commit 084587d
(extracted column, the other blocks' schematics), with a trace of SLEEP, CLK and READY added.
Three runs: the deck as it was (trapezoidal rule, 200 ps step limit), the same with
`.options method=gear`, and the trapezoidal rule with a 5 ps step limit.

| Run | Points | CPU (s) | READY before its edge (V) | READY after its edge (V) | Extrema of READY after its edge, more than 5 mV off its level | CLK least (V) | SLEEP most (V) | wake_read_ns |
|---|---:|---:|---:|---:|---|---:|---:|---:|
| trapezoidal, 200 ps | 366 | 66 | -0.038 | 1.705 | 8 in 0.9 ns, 1.705 to 1.539 | -0.119 | 1.693 | 8.351 |
| Gear, 200 ps | 488 | 88 | -0.247 | 1.643 | 1, at 1.643 | -0.124 | 1.683 | 8.331 |
| trapezoidal, 5 ps | 10057 | 632 | -0.236 | 1.622 | none | -0.111 | 1.717 | 8.288 |

The ringing after READY's edge is the trapezoidal rule's. It goes with Gear and with the 5 ps
step, and READY then settles once at 1.62 V. The dip before the edge is real. It stays, and
deepens to -0.24 V, at the fine step and with Gear, so the 200 ps trapezoidal run sampled it too
coarsely. It is the gate-drain feedthrough of READY's output stage, whose input rises fast. CLK's
undershoot of 0.11 to 0.12 V and SLEEP's overshoot of 63 to 97 mV stay in every run, so they are
the same feedthrough in the bench's kit buffers (buf_8 into the clock root, buf_2 on SLEEP), not
numerical. The wake figure moves by 0.06 ns between the runs.

What changed: the wake deck integrates by Gear and writes the wake trace, and the datasheet's
wake plot (doc/wake.png) comes from it at ss (`make wake-trace`), no longer from the proof. The
proof keeps the trapezoidal rule, because Gear cost it half as much CPU again in an earlier
trial (runs/2026-12-26-solver-options.md), and its figures moved by 0.06 ns here.
