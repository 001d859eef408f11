# Sleep current by block, 2026-12-26

Written by benches/sleep_by_block.py, which `make sleep-by-block` runs. Each block of the macro is on a supply source of its own in a copy of the macro top under build/, and the sleep bench's stimulus runs on it: the settled sleeping macro from its DC solution, averaged from 10 to 40 ns, then the awake macro from its own DC solution, held in reset with the clock stopped, averaged from 5 to 15 ns, both with gmin at 1e-15 S. Models are the kit's transistor sections at each corner, and passives stay nominal. Every block is its schematic in the copy, because a drawn column's extraction has one VDD net for its cells, sense amplifier and write driver. The footer block is its tapered driver, the only part of it on VDD. No mismatch.

## Present design

Commit b74c76a.

| Block | sleep at ff (nA) | idle at ff (nA) | sleep at tt (nA) | idle at tt (nA) |
|---|---:|---:|---:|---:|
| array | 10.17 | 18.09 | 0.07111 | 0.5959 |
| row decoder | 6.126 | 6.126 | 0.05682 | 0.05682 |
| timer | 28.66 | 28.76 | 0.07374 | 0.07406 |
| sense amplifiers | 4.426 | 8.235 | 0.09742 | 0.1024 |
| write drivers | 1.964 | 6.794 | 0.004577 | 0.02298 |
| footer and its driver | 0.1347 | 63.39 | 0.002115 | 0.2409 |
| logic | 32.66 | 34.64 | 0.3531 | 0.3652 |
| whole macro | 84.14 | 166 | 0.6589 | 1.458 |
| sleep over idle | 50.7 % |  | 45.2 % | |
| VVSS in sleep (mV) | 371.8 |  | 280.2 | |

CPU time of the runs: ff 32 s, tt 33 s.
