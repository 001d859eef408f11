# Sign-off run of 2026-12-25

Written by `signoff run -j 6 signoff/smidge8t.toml` on 8 cores before the first commit (68.6 minutes, 21458 CPU seconds). Its verdict was SIGNOFF FAIL, because sleep_current was not yet on the pending list. The sleep bench ran out of time at tt, ss and fs, so the stretch row sleep_ratio was measured at ff and sf only. The table is signoff's own spec/table.md, copied unchanged. Every figure is from the schematic: transistors with estimated wire loads, no layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong bits over the proof pattern (checkerboard written and read, inverse written, 1 us sleep, read back), whole macro, transistors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| wrong bits over the proof pattern at every corner, whole macro, transistors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| SLEEP released to the first correct read of the retained pattern latched at Q, whole macro, transistors | at most 20 | 17.108 | ns | ss | 15.655 | 17.108 | met on the schematic |
| CLK rising to latched data at Q, worst bit, extracted column | at most 5 | 2.8707 | ns | ss temp=-40 | 2.7699 | 2.8707 | met on the schematic |
| read bitline against VREF at sense enable, worse of read-0 and read-1, worst-case column background, extracted column, fixed-seed mismatch | at least 120 | 213.27 | mV | ff sample 5 | 213.27 | 248.25 | met on the schematic |
| hold static noise margin of a bitcell at the clamp's settled DC level in sleep, schematic, fixed-seed mismatch | at least 120 | 248.38 | mV | fs sample 6 | 248.38 | 640.43 | met on the schematic |
| whole-macro supply current in retention with the pattern stored and the clock stopped, transistors | at most 8 | 11.223 | uA | ff | 11.223 | 11.223 | missed on the schematic |
| supply power averaged over alternating reads and writes at 100 MHz, every bit toggling, transistors | at most 1 | 0.39881 | mW | tt | 0.39881 | 0.39881 | met on the schematic |
| read access of the real-number model, from block runs at the corner, against the transistors at the same corner | at most 15 |  | % |  |  |  | not measured |
| failed checks of the self-checking bench of the logic around the model | at most 0 |  |  |  |  |  | not measured |
| outputs of the logic that are unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| routing violations left by the stock OpenROAD flow on the logic | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic over the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic over the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| SLEEP released to the first correct read, stretch | at most 10 | 17.108 | ns | ss | 15.655 | 17.108 | missed on the schematic (stretch) |
| sleep current as a share of the awake idle current at the same corner, stretch | at most 25 |  | % |  |  |  | not measured (stretch) |

## Runs after the sign-off run

The sleep bench was rebuilt to start from the DC solution of the sleeping macro, and the hold bench's sweep was coarsened from 1 ns to 2 ns steps. Each was then run alone with `signoff sim signoff/smidge8t.toml BENCH --corner C --samples 0`.

| Bench | Corner | Figures |
|---|---|---|
| sleep | ff | current_ua = 11.43, idle_ua = 11.82, ratio_pct = 96.7, vvss_mv = 495.5 |
| sleep | tt | current_ua = 0.0347, idle_ua = 0.0644, ratio_pct = 53.8, vvss_mv = 323.4 |
| hold | tt | snm_mv = 639.9 (640.8 with 1 ns steps), vvss_mv = 323.4 |
