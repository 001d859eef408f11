# Solver options against CPU time, 2026-12-26

Run by hand with ngspice on decks written by `signoff sim` from commit 18a7858 (start-up file as
sign-off writes it), one option added to the header's `.option` line at a time, with two to five
runs on the machine at once. Times are ngspice's own transient analysis times unless marked wall.
A whole-macro run spends about 18 s before its transient, expanding the kit's transistor
subcircuits (3.4 GB), which no option here changes.

## Read bench, tt, -40 C, no mismatch (40 ns, 100 ps step limit)

| Option | Points (rejected) | Newton iterations | Transient (s) | access_ns | margin_mv |
|---|---:|---:|---:|---:|---:|
| none | 545 (34) | 3295 | 71.9 | 2.55621 | 347.599 |
| method=gear | 737 (110) | 3616 | 80.5 | 2.54536 | 353.859 |
| bypass=1 | 535 (30) | 3068 | 54.9 | 2.56657 | 344.410 |
| xmu=0.4 | 534 (33) | 2768 | 58.1 | 2.44476 | 346.896 |
| xmu=0.2 | 546 (41) | 2844 | 60.1 | 2.22736 | 343.484 |

The damped trapezoidal rule (xmu) moves the access time by 4 to 13 % and was dropped at once.

## Read bench, ss, no mismatch

| Temperature | Option | Wall (s) | access_ns | margin_mv |
|---|---|---:|---:|---:|
| -40 C | none | 68.8 | 4.20990 | 349.491 |
| -40 C | bypass=1 | 60.0 | 4.20976 | 349.455 |
| 100 C | none | 63.0 | 4.06225 | 341.007 |
| 100 C | bypass=1 | 56.2 | 4.06222 | 341.000 |

## Proof bench, tt

The first 200 ns of the proof (the second wake run and the first seventeen cycles):

| Option | Points (rejected) | Newton iterations | Transient (s) | Q0 at 196 ns (V) | READY rises (ns) |
|---|---:|---:|---:|---:|---:|
| none | 1694 (284) | 10114 | 212.0 | 1.65e-5 | 25.5564 |
| bypass=1 | 1692 (285) | 10051 | 168.4 | 1.66e-5 | 25.5566 |
| method=gear | 2915 (749) | 14922 | 317.0 | -5.08e-8 | 25.5524 |
| itl4=30 | 1694 (284) | 10114 | 219.8 | 1.65e-5 | 25.5564 |

With a transient iteration limit of 30 in place of 10 nothing changes, so the rejected steps are
truncation-error rejections, not failures to converge.

The whole proof:

| Option | Points | Newton iterations | Wall | errors | wake_read_ns | wake_run2_ns | vvss_dc_mv |
|---|---:|---:|---|---:|---:|---:|---:|
| none | 10544 | 60531 | 21.0 min, beside two to four other runs | 0 | 16.7394 | 6.6371 | 263.283 |
| bypass=1 | 10441 | 59292 | 16.2 min, beside up to two other runs | 0 | 16.7532 | 6.6585 | 263.284 |

## Hold bench

tt, mismatch sample 1:

| Option | Points | Newton iterations | Transient (s) | snm_mv | VVSS movement over the sweep (mV) |
|---|---:|---:|---:|---:|---:|
| none | 136 | 636 | 15.7 | 649.08 | 0.00007 |
| method=gear | 124 | 348 | 8.5 | 648.24 | |
| bypass=1 | 124 | 479 | 8.0 | 649.85 | 1.07 |
| none, test half-cells removed | 124 | 423 | 9.5 | | |

fs, mismatch samples 1 to 3 (VVSS equal to the last digit in both):

| Sample | snm_mv, trapezoidal | snm_mv, gear | Transient (s), trapezoidal | Transient (s), gear |
|---|---:|---:|---:|---:|
| 1 | 355.11 | 354.94 | 10.0 | 9.0 |
| 2 | 341.75 | 341.44 | 9.2 | 9.0 |
| 3 | 334.68 | 334.28 | | |

## Where a run's time goes

`rusage all` on the read deck at tt, -40 C, with `bypass=1`: 13.9 s of subcircuit and parameter
expansion and 5.3 s of parsing before the transient, then 52.3 s of transient, of which 37.6 s
loading the devices, 7.6 s factoring, 1.5 s solving and 2.0 s in truncation-error estimates.

## Two more trials, not kept

- Q loaded by a kit inv_1 in place of the kit dfxtp_1 (read, tt, -40 C, `bypass=1`): 71.3 s wall
  against 77.2 s, but access_ns 2.52157 against 2.56657 and margin_mv 346.528 against 344.410. The
  lighter load flatters the access, so the benches keep the flip-flop.
- The hold sweep as a DC sweep of VSWEEP (tt, mismatch sample 1, default options):
  9195 Newton iterations and 176 s of analysis for 101 points, against 636 iterations and 15.7 s for
  the transient. VVSS 266.412 mV in both.

## What was kept

- `bypass=1` in the proof and read decks, where the figures moved by at most 0.02 ns and 3 mV.
- Gear integration in the hold deck. Bypass was not used there, because it let the sleeping
  macro's VVSS drift by 1 mV during the sweep, which is a sign of stale device currents on a
  node held by nanoamperes. For the same reason the sleep deck keeps the default.
