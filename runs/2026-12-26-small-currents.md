# Sleep and idle currents with gmin lowered and the idle current settled, 2026-12-26

The sleep bench and the hold bench at the five corners, no mismatch, run with `signoff sim` on
the working tree of commit 084587d (extracted column, the other blocks' schematics, the decoder
and timer at their earlier sizes). The small currents of the macro are tens of pA at ss, so three
things were changed and each was checked on its own.

## What moved the figures

1. `.option gmin=1e-15` alone, on the sleep deck as CI ran it (two clock edges with SLEEP high,
   then the average from 40 to 120 ns): sleep current at ss 11.14 to 7.80 nA, at ff 93.2 to
   88.2 nA, VVSS at ss 242 to 337 mV and at ff 377 to 379 mV. The 5.0 nA that ff loses is the
   gmin share (about 5000 device terminals at 1e-12 S and about 1 V). This repeats the review's
   trial.
2. At ss with gmin lowered, the same deck with the clock stopped from the start gave 0.156 nA,
   against the 7.80 nA after two clock edges, and three windows (2 to 20, 20 to 60, 60 to 120 ns)
   agreed to 0.01 %. So the 7.8 nA was not a DC current. It was the settling after the two edges,
   which lasts far beyond the window at -40 C, where the nodes that the edges disturb are held by
   leakage alone. The edges are not needed: with RST_N low every register and latch of the logic
   is cleared, and the clock gates are transparent with the clock low, so the operating point is
   unique once the cells and sense latches are pinned.
3. The awake idle current, from the operating point of the awake macro (SLEEP low, RST_N low,
   clock low, pattern and sense latches pinned for the operating point and released 1 ps into the
   run), averaged from 5 to 15 ns: 0.330 nA at ss. Released from reset at 1 ns, the same run gave
   -0.79 nA from 10 to 30 ns, the settling of the reset's release. So the bench stays in reset.

Both operating points converged by dynamic gmin stepping at every corner, in the sleep and the
hold decks alike. The sleep bench now takes about 30 s of CPU a corner, against 50 to 62 s.

## By corner

Before: the clean-clone CI on eac17ef (default gmin, sleep after two edges, idle 15 to 35 ns after
the wake edge). After: both currents from their DC solutions with gmin at 1e-15 S.

| Corner | Sleep before (nA) | Sleep after (nA) | Idle before (nA) | Idle after (nA) | Ratio before | Ratio after | VVSS asleep before (mV) | after (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 9.22 | 0.692 | 49.3 | 1.493 | 18.7 % | 46.3 % | 263 | 280.5 |
| ss | 11.14 | 0.156 | 100.9 | 0.330 | 11.0 % | 47.2 % | 242 | 336.7 |
| ff | 93.2 | 89.05 | 157.8 | 170.9 | 59.1 % | 52.1 % | 377 | 378.8 |
| sf | 24.2 | 16.63 | 99.9 | 39.7 | 24.3 % | 41.9 % | 259 | 261.9 |
| fs | 42.8 | 40.77 | 57.1 | 72.0 | 74.9 % | 56.6 % | 476 | 477.9 |

The ratio is now a fair figure at every corner, and it misses the 25 % stretch row at every one,
42 to 57 %. The logic, the timer and the decoder are not footed and draw about as much asleep as
awake, 67 of the 84 nA asleep at ff, and the footer's driver draws 63 nA only while the macro is
awake (runs/2026-12-26-sleep-by-block.md).

## Hold bench

The hold bench takes VVSS from the sleeping macro's DC solution and sweeps the test cell's
butterfly at that level. Sample 0 (no mismatch) at each corner, before with the default gmin
(the same deck with the option line removed, run by hand), after with gmin at 1e-15 S:

| Corner | VVSS before (mV) | VVSS after (mV) | Hold margin before (mV) | after (mV) |
|---|---:|---:|---:|---:|
| tt | 263.3 | 280.5 | 657.3 | 654.7 |
| ss | 241.7 | 336.7 | 580.6 | 499.2 |
| ff | 377.3 | 378.8 | 635.7 | 635.5 |
| sf | 258.9 | 261.9 | 512.8 | 512.6 |
| fs | 475.9 | 477.9 | 378.0 | 376.4 |

The clamp's level rises by 95 mV at ss, which costs 81 mV of hold margin there, and moves by
2 mV at fs, the corner that sets the row. The 20 mismatch samples a corner run in CI.
