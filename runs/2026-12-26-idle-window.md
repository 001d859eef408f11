# Awake idle current against the sleep bench's time step, 2026-12-26

Run by hand with ngspice on the sleep bench's decks of the clean-clone CI run on commit 92b101e
(build/signoff/smidge8t/spec/sleep/ss/run.sp and .../ff/run.sp), with two changes: `.tran 100p 170n 0 1n`
became `.tran 100p 3000n 0 10n`, and the idle current was also averaged over 200 ns windows up to 3 us.
The deck as CI runs it (1 ns step limit) was also run to 600 ns at ss, with 50 ns windows.

| Corner | Step limit | Sleep, 40 to 120 ns (nA) | Idle, 145 to 165 ns (nA) | Idle windows after the wake edge at 130 ns (nA) |
|---|---|---:|---:|---|
| ss | 1 ns (CI) | 5.82 | -66.0 | 145-195 ns -13.1, 200-250 ns 21.3, 300-350 ns 10.6, 400-450 ns 7.6, 500-550 ns 6.6 |
| ss | 10 ns | 3.41 | 265.3 | 145-345 ns 20.0, 0.5-0.7 us 15.8, 1.0-1.2 us 14.3, 2.0-2.2 us 12.5, 2.5-2.7 us 11.8 |
| ff | 1 ns (CI) | 92.7 | 157.0 | |
| ff | 10 ns | 94.0 | 176.8 | 145-345 ns 175.5, 1.0-1.2 us 177.1, 2.5-2.7 us 176.7 |

At ss the averages move by more than the currents themselves with the step limit and the window,
so they are numerical error of the transient. At ff the sleep current moves by 1.4 % and the idle
current by 13 %.
