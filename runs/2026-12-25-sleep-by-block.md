# Sleep current by block, 2026-12-25

Written by benches/sleep_by_block.py, which `make sleep-by-block` runs. Each block of the macro is on its own supply net in a copy of the macro top under build/, and the sleep bench's stimulus runs on it: the settled sleeping macro from its DC solution, averaged from 40 to 120 ns, then awake and idle with the clock stopped, averaged from 15 to 35 ns after the wake edge. Models are the kit's transistor sections at each corner, and passives stay nominal. The column stays its schematic in the copy, because a drawn column's extraction has one VDD net for its cells, sense amplifier and write driver. The footer block is its tapered driver, the only part of it on VDD. No mismatch.

## Before: first landing

| Block | sleep at ff (nA) | idle at ff (nA) | sleep at tt (nA) | idle at tt (nA) |
|---|---:|---:|---:|---:|
| array | 1103 | 1689 | 3.819 | 5.136 |
| row decoder | 4306 | 4306 | 13.07 | 13.05 |
| timer | 3293 | 3285 | 8.062 | 17.73 |
| sense amplifiers | 2384 | 2388 | 7.146 | 8.277 |
| write drivers | 3.728 | 16.1 | 0.8765 | 16.81 |
| footer and its driver | 319.3 | 63.4 | 0.8493 | 0.2445 |
| logic | 23.59 | 71.37 | 0.8732 | 3.19 |
| whole macro | 1.143e+04 | 1.182e+04 | 34.69 | 64.43 |
| sleep over idle | 96.7 % |  | 53.8 % | |
| VVSS in sleep (mV) | 495.5 |  | 323.4 | |

CPU time of the runs: ff 183 s, tt 131 s.

## After: periphery PMOS on pfet_01v8_hvt, hvt pull-up, clamp resized

| Block | sleep at ff (nA) | idle at ff (nA) | sleep at tt (nA) | idle at tt (nA) | sleep at sf (nA) | idle at sf (nA) | sleep at fs (nA) | idle at fs (nA) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| array | 11.61 | 19.61 | 1.397 | 1.978 | 4.544 | 11.49 | 16.61 | 21.43 |
| row decoder | 7.139 | 6.954 | 0.2314 | 0.2234 | 1.374 | 1.438 | 3.303 | 3.337 |
| timer | 28.4 | 37.34 | 0.4883 | 7.357 | 5.045 | -0.07486 | 1.831 | -1.929 |
| sense amplifiers | 5.347 | 8.287 | 0.6824 | 1.813 | 2.294 | 19 | 4.664 | 4.625 |
| write drivers | 3.182 | 6.971 | 0.8751 | 13.13 | 2.87 | 12.56 | 1.696 | 1.903 |
| footer and its driver | 0.1387 | 63.4 | 0.005711 | 0.2445 | 0.04587 | 1.563 | 0.1067 | 25.71 |
| logic | 26.66 | 2.297 | 1.723 | 10.9 | 7.026 | 30.3 | 13.19 | 6.819 |
| whole macro | 82.48 | 144.9 | 5.403 | 35.65 | 23.2 | 76.28 | 41.4 | 61.9 |
| sleep over idle | 56.9 % |  | 15.2 % |  | 30.4 % |  | 66.9 % | |
| VVSS in sleep (mV) | 370.2 |  | 263.1 |  | 225.4 |  | 471.5 | |

CPU time of the runs: ff 51 s, tt 57 s, sf 135 s, fs 99 s.

At fs the idle figure is lower than the sleep bench's own run at fs (84.1 nA, ratio 49.2 %), and the timer draws a negative average in the idle window, so the macro has not settled 15 ns after the wake edge at fs. The sleep figures agree with the sleep bench at every corner run.
