# smidge8t

smidge8t is a 16-word by 16-bit synchronous single-port SRAM hard macro on SKY130 (sky130A, 1.8 V core devices) with a data-retaining sleep mode. It holds the per-lane equalizer coefficients of an optical link and sleeps between bursts with its data kept. The bitcell is an 8T cell, a 6T write core with a separate two-transistor read stack, so the core is sized for hold and write alone. In sleep an NMOS footer cuts the array's virtual ground (VVSS) from VSS, and a diode-connected NMOS clamp holds VVSS about a threshold above ground, so the cells keep their data at a reduced supply. The fall of SLEEP turns the footer on without a clock, so the first read can be served at the next rising edge.

Every device is sized by the gm/ID method. A Python flow (gmid/) sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt in ngspice at each corner and stores lookup tables, and one script a block (sizing/) reads them and writes the device, W and L of each transistor in that block's hand-written netlist (blocks/). Every PMOS of the periphery that holds the full supply off in sleep, and the bitcell's pull-up, is a pfet_01v8_hvt, so the macro leaks tens of nA at the fast corner.

One bit column is drawn (layout/, gdstk): sixteen cells at a 3.95 um pitch, the read-bitline precharge and sense amplifier, and the write driver. Its DRC, LVS and extraction run through sign-off, and every macro bench simulates the extracted column. The picture below lies on its side in two halves, the sense amplifier at the top left, the sixteen cells in the middle and the write driver at the bottom right.

![The drawn bit column](doc/column_layout.png)

```
            A[3:0] RE WE D[15:0] SLEEP RST_N CLK
                 |    |  |    |      |     |    |
        +--------v----v--v----v------v-----v----v-------+
        |  smidge8t_ctrl (logic, sky130_fd_sc_hd cells)  |
        |  input registers, clock gates, wake-up         |
        |  sequencer                                     |
        +--+---------+----------+-------+-------+-----+--+
      ADDR |   RDEN,WREN   PRE_N,WPRE_N   WEN   FOOTER_ON  READY ->
           v         |          ^         ^        |
   +---------------+ |   +------+---------+-+      v
   | row_decoder   | |   | timer: CLKD,      |  +--------------+
   | 32 wordlines  | |   | dummy wordline,   |  | sleep_footer |
   | + dummy row   | |   | SE, WAKE_DONE     |  | footer+clamp |
   +-------+-------+ |   +------+------------+  +------+-------+
           | RWL/WWL[15:0]      | SE                   | VVSS
           v                    v                      v
   +-----------------------------------------------------------+
   | 16 x column: 16 bitcell8t, sense_amp (RBL precharge,      |
   | StrongARM, SR latch), write_driver (WBL precharge)        |---> Q[15:0]
   +-----------------------------------------------------------+<--- VREF
```

## Results

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| function_tt, wrong bits over the proof | 0 bits | 0 | tt | schematic, extracted column | met |
| function, the same at every corner | 0 bits | 0 | all five | schematic, extracted column | met |
| wake_to_read, worst permitted release | at most 20 ns | 18.48 ns | ss | schematic, extracted column | met |
| read_access, CLK to Q | at most 5 ns | 4.21 ns | ss, -40 C (4.06 ns at 100 C) | schematic, extracted column | met |
| read_margin, 10 mismatch samples a corner | at least 120 mV | 328 mV | sf, sample 7 | schematic, extracted column | met |
| column_read_margin, the column alone, 10 samples | at least 120 mV | 335 mV | tt, sample 6 | extracted column | met |
| column_read_margin_corners (own row), 10 samples a corner | at least 120 mV | 332 mV | ss, sample 7 | extracted column | met |
| hold_margin, 20 mismatch samples a corner | at least 120 mV | 252 mV | fs, sample 18 | schematic test cell, VVSS from the macro with the extracted column | met |
| sleep_current | at most 8 uA | 0.093 uA | ff | schematic, extracted column | met |
| active_power | at most 1 mW | 0.546 mW | tt | schematic, extracted column | met |
| vref_kick (own row), sixteen sense amplifiers | at most 30 mV | 24.1 mV | ff | schematic | met |
| model_access, model against transistors | within 15 % | 1.72 % | ff | model, schematic with extracted column | met |
| logic_bench, failed checks | 0 | 0 | | model | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | RTL, Icarus | met |
| flow_violations | 0 | 0 | | routed logic | met |
| flow_setup_slack | at least 0 ns | 0.000 ns (the wake latch borrowing, 0.39 ns of borrow to spare; 0.121 ns on the next path) | slow and fast | routed logic | met |
| flow_hold_slack | at least 0 ns | 0.046 ns | fast | routed logic | met |
| wake_to_read_fast (stretch) | at most 10 ns | 18.48 ns | ss | schematic, extracted column | missed |
| sleep_ratio (stretch) | at most 25 % | 59.1 % at ff (74.9 % fs, 24.3 % sf, 18.7 % tt, 11.0 % ss) | ff | schematic, extracted column | missed at ff; the other corners are not valid figures (below) |

The figures are from the clean-clone `.ci/run` of 2026-12-26 on commit eac17ef (42.5 minutes), in which both sign-offs, the drawn column's and the macro's, ended SIGNOFF PASS. doc/datasheet.md gives every figure at every corner. "Schematic, extracted column" means that every block is simulated from its schematic except the drawn column, which is Magic's extraction with capacitance, and the logic is the routed netlist of the stock OpenROAD flow. The drawn column's own configuration (DRC in KLayout and Magic, LVS in netgen, extraction, its rows and its layout fault) passed in the same run, and the three planted faults of the macro failed their rows as they should: a length slip in the read wordline driver and one in the sense-enable chain (read_access), and the clock gates without the wake latch (logic_bench). A fourth, FOOTER_ON without its asynchronous term, runs outside CI (`make footer-fault`). In runs/2026-12-26-footer-fault.md (commit 053b34c) it moved the wake-to-read at ss from 8.35 ns to 12.96 ns with 8 wrong bits, as it had on the first form of the enable latches (runs/2026-12-26-footer-fault-enable-latches.md, commit 9efcc66, 8.41 to 12.96 ns).

The flow's setup slack is 0.000 ns because the wake latch borrows time from the clock's low phase when WAKE_DONE arrives late. The borrow has 0.39 ns to spare at ss, and the next worst paths, from the wake latch to the clock gates and from the address registers to the decoder against RDEN, have 0.121 and 0.130 ns.

The sleep current at ff is 93 nA, and VVSS sleeps at 242 to 476 mV over the corners. The proof also prints `wake_run2_ns`, the wake-to-read of a release exactly t_WS before the serving edge: 6.09 to 8.30 ns over the five corners, against 16.24 to 18.48 ns for the worst permitted release. The release sweep (runs/2026-12-26-release-sweep.md, commit 4edb78d) moved SLEEP's fall over one clock period in 0.5 ns steps at ss, fs and sf: every fall at least t_WS before an edge was served at that edge, every later one at the next edge or already at the first, with no wrong bit in the 60 runs, and the worst wake-to-read was 17.41 ns. On the first form of the enable latches (commit 92b101e) the same sweep found releases inside t_WS that raised READY at an edge that served no read (runs/2026-12-26-release-sweep-enable-latches.md and doc/design_notes.rst). The crossings of the ranges (runs/2026-12-25-crossings.md, commit 135755e) found no miss, but they ran on the logic before the clock root and the enable latches and have not been run again. The sleep current by block (runs/2026-12-25-sleep-by-block.md) was taken on the logic before the clock root. `make sleep-by-block` on the present logic did not finish: after 6 CPU minutes its runs were still early in the transient, where the earlier logic took under a minute, and the cause is not yet found. It is in the pending list.

The sleep bench averages the awake idle current 15 to 35 ns after the wake edge. At tt, ss, sf and fs the idle and sleep currents are a few nA to a few tens of nA, and there the average is within the numerical error of the transient. At ss the idle figure was -66 nA in the run on 92b101e and 101 nA in the next, on the same sleep deck, and a run of that deck to 3 us with a 10 ns step limit in place of 1 ns gave 265 nA idle and 3.4 nA asleep in place of 5.8 nA (runs/2026-12-26-idle-window.md). The sleep_ratio stretch row is therefore a fair figure at ff alone, where the two runs give 92.7 and 94.0 nA asleep and 157 and 177 nA idle (59 % and 53 %). The model's sleep current, from operating points of each block, is the better figure at the other corners (datasheet). A DC measurement of the awake idle current is not built, and it is in the pending list, signoff/pending.

## Getting started

The tools are ngspice, Yosys, Magic, netgen, KLayout, Python 3 with numpy, scipy, gdstk and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every part is built it reads SIGNOFF OPEN, with what is open in signoff/pending.

The main job builds the tables, sizes and logic netlist, then runs the proof bench at the typical corner and prints its figures:

    make proof

The tests and the sign-off, the command that .ci/run calls after it has installed what it needs:

    make check

## Ports

| Pin | Direction | Description |
|---|---|---|
| CLK | input | clock, 100 MHz, rising edge active |
| RST_N | input | asynchronous reset of the logic, active low; the macro resets into sleep and clears its address and data registers. It must not fall while a wordline is open (from the edge of an access until about 2 ns after CLK falls), or the cleared address can write zeros into word 0 |
| SLEEP | input | retention request, sampled at the rising edge; its fall turns the footer on at once |
| RE, WE | input | read and write enables, one access a cycle; both high performs no access |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| READY | output | high while the macro is awake; it rises at the edge that serves the first access after wake |
| VREF | analog input | sense reference, VDD - 250 mV nominal, through its source impedance |
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for array, periphery and logic |

Synchronous inputs are set up before the rising edge. SLEEP's fall has a mandatory setup time t_WS = 4 ns: it must fall at least 4 ns before the rising edge that is to serve the first access after sleep. A later fall is not allowed within that window, because WAKE_DONE is an unsynchronised delay of SLEEP and would then change inside the wake latch's setup window. The worst legal wake-to-read is therefore one clock period plus t_WS plus the read access, and `proof.wake_read_ns` reports it that way. A release exactly t_WS before the serving edge gives t_WS plus the read access, which the proof prints as `proof.wake_run2_ns` (see Results).

## Layout of the repository

| Folder | Contents |
|---|---|
| gmid/ | ngspice sweeps, lookup tables and gate-delay tables (`make tables`, under build/gmid) |
| sizing/ | one sizing script a block (`make sizes`) |
| blocks/ | hand-written block netlists; column.spice and smidge8t.spice are typed out by blocks/make_top.py |
| layout/ | gdstk scripts of the bit column (`make layout`, build/gds/column.gds) and its picture (`make layout-picture`, doc/column_layout.png) |
| rtl/, syn/ | control logic in SystemVerilog and its Yosys script (`make logic` maps, routes and exports it) |
| model/ | the real-number SystemVerilog model of the macro, the script that takes its parameters from block runs at a corner, and the model bench that compares it with the transistors |
| tb/ | the logic's self-checking testbench around the model and its reset test, in Icarus (`python3 tb/run.py`) |
| flow/ | the stock OpenROAD flow on the logic (`python3 flow/run.py`, work in build/flow), its constraints with the timer and predecode delays that `make flow-delays` simulates, and the export of the routed netlist to the SPICE that the transistor benches simulate (flow/flow.mk) |
| benches/ | ngspice decks, mostly typed out by benches/make_proof.py and benches/make_benches.py (sense.sp and column_read.sp are hand-written), the hold margin script, the sleep current by block (`make sleep-by-block`), the crossings and release sweep (`make crossings`, `make release-sweep`) and the datasheet's curves (`make datasheet-plots`) |
| signoff/ | sign-off configurations of the macro and the drawn column, the copies of the locked limits and the pending list |
| doc/ | the datasheet and its curves, the design review table, the design notes and the column's layout picture |
| runs/ | records of runs made outside CI, with their dates |
| tests/ | Python tests; inputs written by the project are in tests/cases, the planted faults in tests/faults |

## CI time

CI builds the tables side by side with the logic (Yosys, then the stock OpenROAD flow, about 2 minutes on one core), then the sizes and the column's layout, runs the Python tests beside the drawn column's sign-off and then signs off the macro with `signoff run -j 6`. At most six simulations run at once, because every whole-macro run holds about 3.4 GB. The clean-clone `.ci/run` of 2026-12-26 on commit eac17ef (8 cores, `../shared` beside the clone, empty HOME) took 42.5 minutes, within the 45 minutes that this stage aims at but over the 30 minutes that CI aims at. The build, the tests and the column's sign-off took 3.6 minutes, the macro's benches 37.6 minutes and its three planted faults 73 s. A second clean-clone run, on 053b34c, which changes only the docs, took 41.6 minutes with every figure the same. The same design without the solver options below took 44.5 minutes on eef5035, 45.8 minutes in its landing and 47.3 minutes in a rerun, so this machine's speed moves the total by a few minutes. The macro's benches, with each run's time taken from its own run folder while six ran at once:

| Bench | Runs | Minutes in all | One run |
|---|---:|---:|---|
| proof | 5 | 92.8 | 16.8 to 20.5 min |
| read | 52 | 55.2 | 56 to 75 s |
| hold | 100 | 52.3 | 27 to 50 s |
| model | 5 | 8.5 | 98 to 107 s |
| sleep | 5 | 4.8 | 50 to 62 s |
| sense | 5 | 3.5 | 38 to 49 s |
| power | 1 | 2.9 | 172 s |
| flow | 1 | 2.4 | 142 s |
| logic, reset | 1 each | under 0.1 | |

About 18 s of every whole-macro run goes to expanding the kit's transistor subcircuits, and about 70 % of its transient to evaluating the devices. The proof and read decks let ngspice bypass devices whose terminals have not moved, and the hold deck integrates by Gear, which the trials in runs/2026-12-26-solver-options.md chose. What else was tried to shorten CI is in doc/design_notes.rst.

