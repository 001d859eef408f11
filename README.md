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
| wake_to_read, worst permitted release | at most 20 ns | 18.28 ns | ss | schematic, extracted column | met |
| read_access, CLK to Q | at most 5 ns | 4.00 ns | ss, -40 C (3.80 ns at 100 C) | schematic, extracted column | met |
| read_margin, 10 mismatch samples a corner | at least 120 mV | 328 mV | sf, sample 4 | schematic, extracted column | met |
| column_read_margin, the column alone, 10 samples | at least 120 mV | 335 mV | tt, sample 6 | extracted column | met |
| column_read_margin_corners (own row), 10 samples a corner | at least 120 mV | 332 mV | ss, sample 7 | extracted column | met |
| hold_margin, 20 mismatch samples a corner | at least 120 mV | 312 mV | fs, sample 9 | schematic test cell, VVSS from the macro with the extracted column | met |
| sleep_current | at most 8 uA | 0.087 uA | ff | schematic, extracted column | met |
| active_power | at most 1 mW | 0.491 mW | tt | schematic, extracted column | met |
| vref_kick (own row), sixteen sense amplifiers | at most 30 mV | 24.1 mV | ff | schematic | met |
| model_access, model against transistors | within 15 % | 1.98 % | ff | model, schematic with extracted column | met |
| logic_bench, failed checks | 0 | 0 | | model | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | RTL, Icarus | met |
| flow_violations | 0 | 0 | | routed logic | met |
| flow_setup_slack | at least 0 ns | -1.30 ns | slow | routed logic | missed, pending |
| flow_hold_slack | at least 0 ns | -0.013 ns | slow and fast | routed logic | missed, pending |
| wake_to_read_fast (stretch) | at most 10 ns | 18.28 ns | ss | schematic, extracted column | missed |
| sleep_ratio (stretch) | at most 25 % | 57.9 % | ff (53.2 % fs, 26.3 % sf, 20.8 % tt, 18.7 % ss) | schematic, extracted column | met at tt and ss, missed at ff, fs and sf |

The figures are from the clean-clone `.ci/run` of 2026-12-25 on commit eb724c6 (39.9 minutes), whose macro sign-off ended SIGNOFF OPEN with only the pending rows open. doc/datasheet.md gives every figure at every corner. "Schematic, extracted column" means that every block is simulated from its schematic except the drawn column, which is Magic's extraction with capacitance. The drawn column's own configuration (DRC in KLayout and Magic, LVS in netgen, extraction, its rows and its layout fault) ended SIGNOFF PASS in the same run, and the three planted faults of the macro failed their rows as they should: a length slip in the read wordline driver and one in the sense-enable chain (read_access), and the clock gates without AWAKE (logic_bench).

The sleep current at ff is 87 nA against 11.4 uA before the periphery moved to pfet_01v8_hvt, and VVSS sleeps at 242 to 476 mV over the corners. The proof also prints `wake_run2_ns`, the wake-to-read of a release exactly t_WS before the serving edge: 6.09 to 8.25 ns over the five corners, against 16.09 to 18.28 ns for the worst permitted release. The release sweep (runs/2026-12-25-release-sweep.md) moved SLEEP's fall over one clock period in 0.5 ns steps at ss, fs and sf: every fall at least t_WS before an edge was served at that edge, every later one at the next edge or already at the first, and the worst wake-to-read was 17.12 ns. The crossings of the ranges (runs/2026-12-25-crossings.md) found no miss. The sleep current by block is in runs/2026-12-25-sleep-by-block.md and doc/design_notes.rst.

The flow's two slack rows, the routed netlist in the transistor benches and a proof-level fault on FOOTER_ON's asynchronous term stand in the pending list, signoff/pending.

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

Synchronous inputs are set up before the rising edge. SLEEP's fall has a mandatory setup time t_WS = 4 ns: it must fall at least 4 ns before the rising edge that is to serve the first access after sleep. A later fall is not allowed within that window, because WAKE_DONE is an unsynchronised delay of SLEEP and would then change inside the setup window of the enable latches and the AWAKE flop, which sample it at the same edge and could then disagree for a cycle. The worst legal wake-to-read is therefore one clock period plus t_WS plus the read access, and `proof.wake_read_ns` reports it that way. A release exactly t_WS before the serving edge gives t_WS plus the read access, which the proof prints as `proof.wake_run2_ns` (see Results).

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

CI builds the tables, the logic netlist, the sizes and the column's layout, runs the Python tests, signs off the drawn column and then the macro with `signoff run -j 6`. At most six simulations run at once, because every whole-macro run holds about 3 GB. The clean-clone `.ci/run` of 2026-12-25 (commit 0d866c8, 8 cores, `../shared` beside the clone) took 38.3 minutes and 210 CPU minutes, within the 45 minutes that this stage aimed at but over the 30 minutes that CI aims at. The build, the tests and the column's sign-off took 3.3 minutes, the macro's benches 34.0 minutes and its planted fault 61 s. The macro's benches, with each run's time taken from its own run folder while six ran at once:

| Bench | Runs | Minutes in all | One run |
|---|---:|---:|---|
| proof | 5 | 92.4 | 17.7 to 20.4 min |
| read | 52 | 54.8 | 58 to 79 s |
| hold | 100 | 43.6 | 22 to 37 s |
| sense | 5 | 3.8 | 39 to 47 s |
| sleep | 5 | 3.7 | 43 to 45 s |
| power | 1 | 2.1 | 124 s |
| column_read (column) | 50 | 1.8 | 2 to 4 s |

The later clean-clone run on eb724c6, which adds the model bench (5 runs), the logic's two benches, the flow (one run of about 130 s) and two more faults, took 39.9 minutes and 221 CPU minutes. About 13 to 17 s of every whole-macro run goes to expanding the kit's 4300 transistor subcircuits. The hold runs were 39 to 159 s before the sleeping macro's cells were pinned by switches instead of `.ic`. What was tried to shorten CI is in doc/design_notes.rst.
