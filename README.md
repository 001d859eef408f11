# smidge8t

smidge8t is a 16-word by 16-bit synchronous single-port SRAM hard macro on SKY130 (sky130A, 1.8 V core devices) with a data-retaining sleep mode. It holds the per-lane equalizer coefficients of an optical link and sleeps between bursts with its data kept. The bitcell is an 8T cell, a 6T write core with a separate two-transistor read stack, so the core is sized for hold and write alone. In sleep an NMOS footer cuts the array's virtual ground (VVSS) from VSS, and a diode-connected NMOS clamp holds VVSS about a threshold above ground, so the cells keep their data at a reduced supply. The fall of SLEEP turns the footer on without a clock, so the first read can be served at the next rising edge.

Every device is sized by the gm/ID method. A Python flow (gmid/) sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 in ngspice at each corner and stores lookup tables, and one script a block (sizing/) reads them and writes the W and L of the devices in that block's hand-written netlist (blocks/).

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

| Row | Limit | Figure | Corner | View | Status |
|---|---|---|---|---|---|
| function_tt, wrong bits over the proof | 0 bits | 0 | tt | schematic | met |
| function, the same at every corner | 0 bits | 0 | all five | schematic | met |
| wake_to_read, worst permitted release | at most 20 ns | 17.11 ns | ss | schematic | met |
| read_access, CLK to Q | at most 5 ns | 2.87 ns | ss, -40 C | schematic | met, held to the schematic until the column is drawn |
| read_margin, 10 mismatch samples | at least 120 mV | 213 mV | ff, sample 5 | schematic | met, held to the schematic until the column is drawn |
| hold_margin, 20 mismatch samples | at least 120 mV | 248 mV | fs, sample 6 | schematic | met |
| sleep_current | at most 8 uA | 11.4 uA | ff | schematic | missed, pending |
| active_power | at most 1 mW | 0.40 mW | tt | schematic | met |
| model_access | within 15 % | none | | model | not built, pending |
| logic_bench, logic_reset, flow rows | | none | | | not built, pending |
| wake_to_read_fast (stretch) | at most 10 ns | 17.11 ns | ss | schematic | missed |
| sleep_ratio (stretch) | at most 25 % | 97 % | ff | schematic | missed |

The figures are from the sign-off run of 2026-12-25, recorded in runs/2026-12-25-signoff.md, except the two sleep rows, which come from the revised sleep bench run alone at ff (recorded in the same file). The wake-to-read figure is for a fall of SLEEP just too late for t_WS, so the access is served one clock period later.

Every figure above is from the schematic, which is transistors with estimated wire loads. No block is drawn yet, so the two rows that the specification takes on the extracted column (read_access and read_margin) are held to the schematic until the column is drawn. The drawn column, every part not built yet and every figure that misses stand in the pending list, signoff/pending.

## Getting started

The tools are ngspice, Yosys, Python 3 with numpy, scipy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every part is built it reads SIGNOFF OPEN, with what is open in signoff/pending.

The main job builds the tables, sizes and logic netlist, then runs the proof bench at the typical corner and prints its figures:

    make proof

The tests and the sign-off, the command that .ci/run calls after it has installed what it needs:

    make check

## Ports

| Pin | Direction | Description |
|---|---|---|
| CLK | input | clock, 100 MHz, rising edge active |
| RST_N | input | asynchronous reset of the logic, active low; the macro resets into sleep |
| SLEEP | input | retention request, sampled at the rising edge; its fall turns the footer on at once |
| RE, WE | input | read and write enables, one access a cycle; both high performs no access |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| READY | output | high while the macro is awake; it rises at the edge that serves the first access after wake |
| VREF | analog input | sense reference, VDD - 250 mV nominal, through its source impedance |
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for array, periphery and logic |

Synchronous inputs are set up before the rising edge. SLEEP's fall has a mandatory setup time t_WS = 4 ns: it must fall at least 4 ns before the rising edge that is to serve the first access after sleep. A later fall is not allowed within that window, because WAKE_DONE is an unsynchronised delay of SLEEP and would then change inside the AWAKE flop's setup window. The worst legal wake-to-read is therefore one clock period plus t_WS plus the read access, and `proof.wake_read_ns` reports it that way.

## Layout of the repository

| Folder | Contents |
|---|---|
| gmid/ | ngspice sweeps, lookup tables and gate-delay tables (`make tables`, under build/gmid) |
| sizing/ | one sizing script a block (`make sizes`) |
| blocks/ | hand-written block netlists; column.spice and smidge8t.spice are typed out by blocks/make_top.py |
| rtl/, syn/ | control logic in SystemVerilog, Yosys script and SPICE export (`make logic`) |
| benches/ | ngspice decks, typed out by benches/make_proof.py and benches/make_benches.py, and the hold margin script |
| signoff/ | sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | Python tests; inputs written by the project are in tests/cases |

## CI time

CI builds the tables, the logic netlist and the sizes (about 2 minutes on 8 cores), runs the Python tests (about 1 minute) and then `signoff run -j 6`. At most six simulations run at once, because every whole-macro run holds about 3 GB. The proof bench is the longest run. At tt on its own it took 1284 CPU seconds (21.4 minutes), and in the sign-off run it took 16,716 time points and 73,187 iterations. The five proof runs share the machine for about 24 minutes, and the reads (52 runs of about 2 minutes), holds (100 runs of about 1.5 minutes), sleep (5 runs of about 2 minutes) and power (1 run) fill the other slots. The sign-off run of 2026-12-25 took 68.6 minutes, of which about 15 were the old sleep bench running out of time at three corners. The first `.ci/run` on a clean clone, with the revised sleep bench, took 77.5 minutes in all and ended SIGNOFF OPEN, because the hold runs at fs took about 3 minutes each. That is over the 30 minutes that CI aims at and within its 120-minute limit. The hold bench's twenty mismatch samples at five corners are the largest share after the proof.
