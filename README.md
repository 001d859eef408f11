# smidge8t

smidge8t is a 16-word by 16-bit synchronous single-port SRAM hard macro on SKY130 (sky130A, 1.8 V core devices) with a data-retaining sleep mode. It holds the per-lane equalizer coefficients of an optical link and sleeps between bursts with its data kept. The bitcell is an 8T cell, a 6T write core with a separate two-transistor read stack, so the core is sized for hold and write alone. In sleep an NMOS footer cuts the array's virtual ground (VVSS) from VSS, and a diode-connected NMOS clamp holds VVSS about a threshold above ground, so the cells keep their data at a reduced supply. The fall of SLEEP turns the footer on without a clock, so the first read can be served at the next rising edge.

Every device is sized by the gm/ID method. A Python flow (gmid/) sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt in ngspice at each corner and stores lookup tables, and one script a block (sizing/) reads them and writes the device, W and L of each transistor in that block's hand-written netlist (blocks/). Every PMOS of the periphery that holds the full supply off in sleep, and the bitcell's pull-up, is a pfet_01v8_hvt, so the macro leaks tens of nA at the fast corner.

The whole macro is drawn (layout/, gdstk) and assembled by abutment with straight wires: the bit column (sixteen cells at a 3.95 um pitch, the read-bitline precharge and sense amplifier, and the write driver), the row decoder with its wordline drivers and dummy slice, the dummy row across the columns, the timer, the sleep footer with its driver and clamp, the VREF decoupling in the kit's MIM capacitor, and the logic as the stock OpenROAD flow routes it. Each leaf that has a row of its own has a sign-off configuration of its own (DRC in KLayout and Magic, LVS, extraction and that row), every macro bench simulates the leaves as Magic extracts them, and the whole macro has one more configuration (signoff/macro.toml) with its DRC, LVS, extraction, abstract and a read on the whole extraction. The dummy row has no row of its own, so its DRC and LVS are those of the whole macro. The macro is 169.47 x 125.095 um. The logic spans the top edge, the decoder and the timer sit left of the array, and the footer and the decoupling on its right (doc/datasheet.md has the floorplan, the pins and how to place the macro).

![The whole macro](doc/macro_layout.png)

The bit column below lies on its side in two halves, the sense amplifier at the top left, the sixteen cells in the middle and the write driver at the bottom right, and the picture after it shows the other leaves, left to right the decoder, the timer, the footer, the decoupling and the dummy row.

![The drawn bit column](doc/column_layout.png)

![The drawn leaves](doc/leaves_layout.png)

```
       A[3:0]  CLK RST_N SLEEP RE WE  READY            D[15:0]
   +-----v------v----v-----v---v--v-----^-----------------v-----------+
   |  smidge8t_ctrl: input registers, clock root, clock gates, wake   |
   |  sequencer (sky130_fd_sc_hd cells, metal 4 at most)              |
   +--+-------------+---------------+--------+--------------+-------+-+
      | ADDR, RDEN, | CLKT, CLKD,   | PRE_N, | DIN[15:0],   |       | FOOTER_ON
      | WREN        | SLEEPT  ^     | WEN,   | one a column |       v
      |             |   flags,|     | WPRE_N |              |  +---------+
      v             v WAKE_DONE     v        v              |  | sleep   |
  +-----------+   +---------+   +----------------------------+ | footer  |
  | row       |   | timer:  |   | dummy row (DRWL, DWWL)     | +----+----+
  | decoder   |   | CLKD,   |   | 16 columns: write driver,  |<-----+ VVSS
  | and dummy |   | SE,     |   | 16 cells, sense amplifier  |
  | slice     |   | WAKE_   |   |                            |<---- VREF
  |           |   | DONE    |   |                            |  decoupling
  +-----+-----+   +----+----+   +-------------+--------------+
        |              |  SE           ^      v Q[15:0]
        +--------------+---------------+
          RWL[15:0], WWL[15:0] and SE on metal 1
```

## Results

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| function_tt, wrong bits over the proof | 0 bits | 0 | tt | extracted leaves | met |
| function, the same at every corner | 0 bits | 0 | all five | extracted leaves | met |
| wake_to_read, worst permitted release | at most 20 ns | 18.40 ns | ss | extracted leaves | met |
| read_access, CLK to Q | at most 5 ns | 4.34 ns | ss, -40 C (4.10 ns at 100 C) | extracted leaves | met |
| macro_read_access (own row), CLK to Q | at most 5 ns | 4.88 ns | ss, -40 C | whole macro extracted | met |
| read_margin, 10 mismatch samples a corner | at least 120 mV | 304 mV | ss, sample 10 | extracted leaves | met |
| column_read_margin, the column alone, 10 samples | at least 120 mV | 335 mV | tt, sample 6 | extracted column | met |
| column_read_margin_corners (own row), 10 samples a corner | at least 120 mV | 332 mV | ss, sample 7 | extracted column | met |
| hold_margin, 20 mismatch samples a corner | at least 120 mV | 307 mV | fs, sample 9 | schematic test cell, VVSS from the macro with extracted leaves | met |
| sleep_current, CLK stopped low (the datasheet's How it works) | at most 8 uA | 0.083 uA | ff | extracted leaves, gmin 1e-15 S | met |
| active_power | at most 1 mW | 0.625 mW | tt | extracted leaves, standard cells as plain netlists and no logic wiring; the whole extracted macro, with both, draws more | met |
| vref_kick (own row), sixteen sense amplifiers | at most 30 mV | 21.0 mV | ff | schematic sense amplifiers, extracted decoupling | met |
| model_access, model against transistors | within 15 % | 1.31 % | sf | model, extracted leaves | met |
| decoder rwl_rise (own row), RDEN to RWL at 90 % | at most 0.6 ns | 0.552 ns | ss | extracted decoder | met |
| timer clkd_error (own row), CLK to CLKD against the constraint | within 5 % | 1.48 % | ff (1.43 % at ss) | extracted timer and kit cells | met |
| footer settle (own row), FOOTER_ON to VVSS below 50 mV | at most 1.0 ns | 0.627 ns | fs | extracted footer | met |
| decap cap (own row), capacitance at VREF | at least 3.0 pF | 3.33 pF | ff | extracted decoupling | met |
| logic_bench, failed checks | 0 | 0 | | model | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | RTL, Icarus | met |
| flow_violations | 0 | 0 | | routed logic | met |
| flow_setup_slack | at least 0 ns | 0.000 ns (the wake latch borrowing, 0.11 ns of borrow to spare; 0.038 ns on the next path) | slow and fast | routed logic | met |
| flow_hold_slack | at least 0 ns | 0.041 ns | fast | routed logic | met |
| wake_to_read_fast (stretch) | at most 10 ns | 18.40 ns | ss | extracted leaves | missed |
| sleep_ratio (stretch) | at most 25 % | 59.7 % at fs (40.3 to 59.7 % over the corners) | fs | extracted leaves, gmin 1e-15 S | missed |

The figures are from the clean-clone `.ci/run` of 2026-12-26 on commit 65db516, in which the sign-offs of the macro's rows, the whole drawn macro, the column and the four leaves all ended SIGNOFF PASS. doc/datasheet.md gives every figure at every corner. "Extracted leaves" means that the column, the row decoder, the timer, the footer, the VREF decoupling and the dummy row are Magic's extractions with capacitance, the wires between them carry the capacitance of layout/wires.csv, the logic is the routed netlist of the stock OpenROAD flow without its wiring, and the kit's standard cells are their SPICE netlists. "Whole macro extracted" is Magic's extraction of the assembled macro, logic and wiring included. No probe, pin switch or `.ic` of a macro bench lands inside the decoder, timer, footer or decoupling, and those inside the column use its flat names. The three planted faults of the macro failed their rows as they should: a length slip in the read wordline driver and one in the sense-enable chain, both drawn as the patched netlist says (read_access), and the clock gates without the wake latch (logic_bench). A fourth, FOOTER_ON without its asynchronous term, runs outside CI (`make footer-fault`, runs/2026-12-26-footer-fault.md, commit 053b34c). The proof on the whole extracted macro at tt found no wrong bit and no failed check (`make proof-macro`, runs/2026-12-26-macro-proof.md, commit 40f5dce).

The read on the whole extraction is 0.54 ns slower than on the extracted leaves, because the logic's own wiring slows CLK to sense enable (doc/design_notes.rst). It first missed 5 ns, and the sense-enable chain was cut from six inverters to two, which the timer's sizing rule allows at every corner. CLKD, which replicates the address registers' clock-to-output and the predecode, lags CLK by 1.29 ns at ss with the clock root included. flow/constraint.sdc is simulated on the drawn timer and decoder, and the timer's own row holds it within 1.5 %. The flow's setup slack is 0.000 ns because the wake latch borrows time from the clock's low phase when WAKE_DONE arrives late. The borrow has 0.11 ns to spare at ss, and the next worst path, from the wake latch to the read clock gate, has 0.038 ns.

The sleep and idle currents are taken from DC solutions with the clock stopped, with ngspice's gmin lowered to 1e-15 S, so that they are the devices' leakage (runs/2026-12-26-small-currents.md). The sleep current at ff is 83 nA, and VVSS sleeps at 261 to 478 mV over the corners. The sleep current row holds only with CLK stopped low in sleep (the datasheet's How it works). The sleep ratio misses the 25 % stretch row at every corner, because the logic, the timer and the decoder are not footed. The proof also prints `wake_run2_ns`, the wake-to-read of a release exactly t_WS before the serving edge. The release sweep (runs/2026-12-26-release-sweep.md, commit 4edb78d) moved SLEEP's fall over one clock period in 0.5 ns steps at ss, fs and sf with no wrong bit. The crossings of the ranges (runs/2026-12-26-crossings.md, commit bd28bbb) found no miss, with the read access at 4.76 ns at ss, -40 C with low passives and the hold margin at 427 mV at fs, -40 C. Both were run before the leaves were assembled. The sleep current by block (runs/2026-12-26-sleep-by-block.md) and the wake trace's integration method (runs/2026-12-26-wake-method.md) are recorded too.

## Getting started

The tools are ngspice, Yosys, Magic, netgen, KLayout, Python 3 with numpy, scipy, gdstk and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every part is built it reads SIGNOFF OPEN, with what is open in signoff/pending.

The main job builds the tables, sizes and logic netlist, then runs the proof bench at the typical corner and prints its figures:

    make proof

The tests and the sign-off, the command that .ci/run calls after it has installed what it needs:

    make check

## Ports

| Pin | Direction | Description |
|---|---|---|
| CLK | input | clock, 100 MHz, rising edge active; stopped low in sleep, which the sleep current requires (the datasheet's How it works) |
| RST_N | input | asynchronous reset of the logic, active low; the macro resets into sleep and clears its address and data registers. It must not fall while a wordline is open (from the edge of an access until about 2 ns after CLK falls), or the cleared address can write zeros into word 0 |
| SLEEP | input | retention request, sampled at the rising edge; its fall turns the footer on at once |
| RE, WE | input | read and write enables, one access a cycle; both high performs no access |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read. The read access figures are for one flip-flop's D input and 10 fF on each Q. A heavier load slows the read, and with 50 fF on each Q the read at ss, 1.62 V, -40 C fails 5 ns. |
| READY | output | high while the macro is awake; it rises at the edge that serves the first access after wake |
| VREF | analog input | sense reference, VDD - 250 mV nominal, through its source impedance |
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for array, periphery and logic |

Synchronous inputs are set up before the rising edge. SLEEP's fall has a mandatory setup time t_WS = 4 ns: it must fall at least 4 ns before the rising edge that is to serve the first access after sleep. A later fall is not allowed within that window, because WAKE_DONE is an unsynchronised delay of SLEEP and would then change inside the wake latch's setup window. The worst legal wake-to-read is therefore one clock period plus t_WS plus the read access, and `proof.wake_read_ns` reports it that way. A release exactly t_WS before the serving edge gives t_WS plus the read access, which the proof prints as `proof.wake_run2_ns` (see Results).

## Layout of the repository

| Folder | Contents |
|---|---|
| gmid/ | ngspice sweeps, lookup tables and gate-delay tables (`make tables`, under build/gmid) |
| sizing/ | one sizing script a block (`make sizes`) |
| blocks/ | hand-written block netlists; column.spice, smidge8t.spice (the devices only, for LVS) and smidge8t_wired.spice (the benches' top, with the wire capacitance of layout/wires.csv) are typed out by blocks/make_top.py |
| layout/ | one gdstk script a drawn leaf, the column, row decoder, dummy row, timer, sleep footer and VREF decoupling (`make layout`, build/gds/), on the strip helper layout/common.py; the assembly of the whole macro, layout/macro.py, which also writes the logic's pin and strap plan (flow/floorplan.tcl) and the table of top-level wires (layout/wires.csv), both committed and rewritten by `make floorplan`; Magic's abstract (`make macro-layout`, committed as lef/smidge8t.lef); and the pictures (`make layout-picture`) |
| rtl/, syn/ | control logic in SystemVerilog and its Yosys script (`make logic` maps, routes and exports it) |
| model/ | the real-number SystemVerilog model of the macro, the script that takes its parameters from block runs at a corner, and the model bench that compares it with the transistors |
| tb/ | the logic's self-checking testbench around the model and its reset test, in Icarus (`python3 tb/run.py`) |
| flow/ | the stock OpenROAD flow on the logic (`python3 flow/run.py`, work in build/flow), its constraints with the timer and predecode delays that `make flow-delays` simulates, and the export of the routed netlist to the SPICE that the transistor benches simulate (flow/flow.mk) |
| benches/ | ngspice decks, mostly typed out by benches/make_proof.py and benches/make_benches.py (sense.sp, column_read.sp, decoder_rise.sp, footer_settle.sp and decap.sp are hand-written), the timer's command bench, the hold margin script, the sleep current by block (`make sleep-by-block`), the crossings and release sweep (`make crossings`, `make release-sweep`) and the datasheet's curves (`make datasheet-plots`, with the wake trace of `make wake-trace`) |
| signoff/ | sign-off configurations of the macro's rows (smidge8t.toml), of the whole drawn macro (macro.toml) and of each drawn leaf, the copies of the locked limits and the pending list |
| doc/ | the datasheet and its curves, the design review table, the design notes and the layout pictures |
| runs/ | records of runs made outside CI, with their dates |
| tests/ | Python tests; the planted faults are in tests/faults, files taken from the flow's own output in tests/fixtures, and the trial placement of the macro in the stock flow in tests/placement (`make placement-trial`, runs/2026-12-26-placement-trial.md) |

## CI time

CI routes the logic with the stock OpenROAD flow on one core from its start and builds the tables, sizes and layout beside it. The sign-offs of the drawn column and of the four leaves start as soon as the layout exists, two, two and one simulations at once. Once the logic is routed the whole macro is assembled and its own sign-off (two DRCs, LVS, extraction, the abstract and one read on the whole extraction) takes the sixth simulation while the Python tests run. Then the macro's rows are signed off with `signoff run -j 6`. At most six simulations run at once, because every whole-macro run holds about 3.3 GB (3.5 GB on the whole extraction). The flow bench of the macro's sign-off reads the reports of the build's flow run when the routed netlist and every flow file are the ones that run was made from, and routes again otherwise.

The clean-clone `.ci/run` of 2026-12-26 on commit 65db516 (8 cores, `../shared` beside the clone, empty HOME) passed in 59.9 minutes, over the 45 minutes that this stage allows and the 30 minutes that CI aims at. The build, the leaves, the whole macro and the tests took 5.6 minutes, the macro's benches 52.6 minutes and its three planted faults 105 s. The whole macro's sign-off took about 3 minutes, its read 127 s. Earlier runs with every leaf extracted but the macro not yet assembled took 48.8 minutes on 7620d2b and 56.5 minutes on 081c534, and this machine's speed moves the total by several minutes: the same proof took 20 to 26 minutes a run on 7620d2b and 26 to 30 minutes here. A rerun on db84c33, which changes only docs and two scripts' unused lines, gave every figure the same in 65.5 minutes, with every run slower. The macro's benches in the run on 65db516, with each run's time taken from its own run folder while six ran at once:

| Bench | Runs | Minutes in all | One run |
|---|---:|---:|---|
| proof | 5 | 143.6 | 26.4 to 29.6 min |
| read | 52 | 77.5 | 73 to 104 s |
| hold | 100 | 62.9 | 31 to 53 s |
| model | 5 | 12.5 | 144 to 156 s |
| sense | 5 | 8.1 | 94 to 99 s |
| power | 1 | 4.7 | 279 s |
| sleep | 5 | 3.5 | 41 to 45 s |
| flow, logic, reset | 1 each | under 0.1 | |

About 18 s of every whole-macro run goes to expanding the kit's transistor subcircuits, with or without mismatch, so the 170 whole-macro runs spend about 51 CPU minutes before any analysis. The macro's benches hold about 313 CPU minutes in this run, which six slots cannot finish in less than 52 minutes, so CI stays over 45 minutes on this machine. The proof, read, hold and sense decks let ngspice bypass devices whose terminals have not moved, and the hold deck integrates by Gear (runs/2026-12-26-solver-options.md). The trials against CI time that were kept and those that were not, among them larger step caps on the read and the hold sweep, which moved the access by up to 0.24 ns and the hold margin by up to 24 mV, are in runs/2026-12-26-ci-time.md and doc/design_notes.rst. The miss stands in signoff/pending as `ci_time`.
