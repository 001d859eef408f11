# smidge8t datasheet

smidge8t is a 16-word by 16-bit synchronous single-port SRAM hard macro on SKY130 (sky130A, 1.8 V core devices) with a data-retaining sleep mode. It holds the per-lane equalizer coefficients of an optical link and sleeps between bursts. The bitcell is an 8T cell, a 6T write core with a separate two-transistor read port, so a read never disturbs the stored node and the core is sized for hold and write alone. In sleep an NMOS footer cuts the array's virtual ground (VVSS) from VSS and a diode-connected NMOS clamp holds VVSS a few hundred millivolts above ground, so the cells keep their data on a reduced supply. Every transistor is sized by the gm/ID method from lookup tables of the kit's devices.

## How it works

The logic (smidge8t_ctrl, kit standard cells) registers A and D at the rising edge of its clock root, a kit clock buffer on CLK that also clocks the analog timer. The read and write requests and the sleep handshake (SLEEP and WAKE_DONE) are held by latches that close at the same edge. The timer delays the clock root's output into CLKD, a replica of the registers' clock-to-output and the predecode, and two kit clock gates turn the high phase of CLKD into the read or write wordline enable. The row decoder (2+2 predecode, NAND3 per row) raises one read wordline (RWL) or write wordline (WWL).

A read turns the read-bitline precharge off, raises RWL, and a cell whose QB is high discharges its read bitline (RBL). The timer fires the sense enable (SE) from a dummy wordline loaded like a real one, so SE tracks the wordline across corners. Each column's StrongARM latch compares RBL with VREF, an NAND SR latch holds the result and a buffer drives Q. Q holds its value until the next read. A write pulls WBL or WBLB low from the registered D while WEN is high, raises WWL and flips the cell. The precharges return only after the dummy wordline has fallen, so no precharge fights an open cell.

Sleep is entered at a rising edge that samples SLEEP high. The wake latch closes low, AWAKE and READY fall, no wordline opens, and the footer turns off. VVSS then rises until the array's leakage equals the clamp's current. The wordline drivers stay on VDD and VSS, so every wordline is held at VSS, below VVSS. CLK is stopped low from the edge that enters sleep until the wake, and the sleep current holds only then. With CLK running at 100 MHz in sleep, the logic and the timer keep switching, and the sleep current fails the specification's 8 uA at ff.

Wake starts without a clock. FOOTER_ON is the OR of AWAKE and SLEEP low, so the fall of SLEEP turns the footer on at once and VVSS discharges. The timer raises WAKE_DONE once the footer, VVSS and the precharges have had time to settle. The wake latch samples SLEEP low and WAKE_DONE high at a rising edge, AWAKE copies it after the edge, and the clock gates follow the same sample, so that edge already serves an access, with READY rising at it. RST_N clears AWAKE, so the macro resets into sleep.

## Ports

| Pin | Direction | Description |
|---|---|---|
| CLK | input | clock, 100 MHz, rising edge active; stopped low in sleep, which the sleep current requires (How it works) |
| RST_N | input | asynchronous reset of the logic, active low; the macro resets into sleep and clears its address and data registers. It must not fall while a wordline is open (from the edge of an access until about 2 ns after CLK falls), or the cleared address can write zeros into word 0 |
| SLEEP | input | retention request, sampled at the rising edge; its fall turns the footer on at once |
| RE, WE | input | read and write enables, one access a cycle; both high performs no access |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read. The read access figures are for one flip-flop's D input and 10 fF on each Q. A heavier load slows the read, and with 50 fF on each Q the read at ss, 1.62 V, -40 C fails 5 ns. |
| READY | output | high while the macro is awake; it rises at the edge that serves the first access after wake |
| VREF | analog input | sense reference, VDD - 250 mV nominal, through its source impedance (1 kOhm in the benches) |
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for array, periphery and logic |

## Timing

| Parameter | Value | Note |
|---|---|---|
| Clock | 100 MHz | from outside |
| Synchronous inputs | set up before the rising edge | the benches change them at the falling edge |
| t_WS, SLEEP fall to the serving edge | at least 4 ns | a later fall is served one edge later |
| Read access, CLK to Q | 4.34 ns at -40 C, 4.10 ns at 100 C | ss, 1.62 V, extracted leaves |
| Read access on the whole extracted macro | 4.88 ns at -40 C | ss, 1.62 V, logic and wiring extracted |
| Wake to read, release exactly t_WS before the edge | 6.12 to 8.38 ns | over the five corners |
| Wake to read, worst permitted release | 16.12 to 18.40 ns | over the five corners, at most 20 ns |

The read access figures are for one flip-flop's D input and 10 fF on each Q. A heavier load slows the read, and with 50 fF on each Q the read at ss, 1.62 V, -40 C fails 5 ns.

The access and wake figures are from the clean-clone CI run on 65db516 (every drawn leaf extracted, and the whole macro for its own read row). A release just too late for an edge waits one clock period more, so the worst permitted wake-to-read is one period plus t_WS plus the read access. The release sweep (runs/2026-12-26-release-sweep.md, commit 4edb78d, before the leaves were drawn) moved SLEEP's fall over one period in 0.5 ns steps at ss, fs and sf and found every fall at least t_WS before an edge served at that edge, every later fall served at the next edge or the first, and no wrong bit.

## Figures

Every figure below comes from the clean-clone CI run of 2026-12-26 on commit 65db516. "Extracted leaves" means that the column, the row decoder, the timer, the sleep footer, the VREF decoupling and the dummy row are Magic's extractions with capacitance, the top-level wires carry the capacitance of layout/wires.csv, the logic is the stock flow's routed netlist without its wiring and the kit's standard cells are their SPICE netlists. "Whole macro" is Magic's extraction of the assembled macro, logic and wiring included. Mismatch rows give the worst sample of each corner. The sleep and idle currents and VVSS are taken from DC solutions with gmin at 1e-15 S, the idle current with the macro awake and held in reset with the clock stopped (runs/2026-12-26-small-currents.md).

| Figure | Limit | tt | ss | ff | sf | fs | View |
|---|---|---:|---:|---:|---:|---:|---|
| Wrong bits over the proof | 0 | 0 | 0 | 0 | 0 | 0 | extracted leaves |
| Wake to read, worst permitted release (ns) | at most 20 | 16.71 | 18.40 | 16.12 | 17.46 | 17.34 | extracted leaves |
| Wake to read, release exactly t_WS before the edge (ns) |  | 6.70 | 8.38 | 6.12 | 7.46 | 7.32 | extracted leaves |
| Read access, CLK to Q (ns) | at most 5 |  | 4.34 at -40 C, 4.10 at 100 C |  |  |  | extracted leaves |
| Read access, CLK to Q (ns) | at most 5 |  | 4.88 at -40 C |  |  |  | whole macro |
| Read margin, worst of 10 mismatch samples (mV) | at least 120 | 329 | 304 | 329 | 325 | 316 | extracted leaves |
| Read margin of the column alone, worst of 10 samples (mV) | at least 120 | 335 | 332 | 362 | 346 | 338 | extracted column |
| Hold SNM, worst of 20 mismatch samples (mV) | at least 120 | 611 | 425 | 587 | 461 | 307 | schematic test cell, VVSS from the macro |
| Sleep current, CLK stopped low as How it works requires (nA) | at most 8000 at ff | 0.82 | 0.16 | 82.9 | 15.5 | 46.5 | extracted leaves |
| Awake idle current, in reset, clock stopped (nA) |  | 1.62 | 0.34 | 165.0 | 38.5 | 77.8 | extracted leaves |
| Sleep over idle current (%) | at most 25 (stretch) | 50.6 | 47.7 | 50.2 | 40.3 | 59.7 | extracted leaves |
| VVSS asleep (mV) |  | 280.5 | 336.7 | 378.7 | 261.2 | 478.0 | extracted leaves |
| Active power, reads and writes at 100 MHz (mW) | at most 1 | 0.625 |  |  |  |  | extracted leaves, standard cells as plain netlists and no logic wiring; the whole extracted macro, with both, draws more |
| VREF kick, sixteen sense amplifiers (mV) | at most 30 | 15.3 | 10.5 | 21.0 | 13.6 | 12.5 | schematic sense amplifiers, extracted decoupling |
| Read-1 threshold, least RBL above VREF read as 1 (mV) |  | 78 | 70 | 92 | 76 | 64 | schematic sense amplifiers, extracted decoupling |
| Model read access (ns) |  | 2.70 | 4.30 | 2.13 | 3.33 | 3.29 | model |
| Model against transistors, read access (%) | at most 15 | 0.75 | 0.80 | 0.12 | 1.31 | 0.63 | model, extracted leaves |
| Model wake to read, release t_WS before the edge (ns) |  | 6.70 | 8.30 | 6.13 | 7.33 | 7.29 | model |
| Model sleep current (nA) |  | 0.81 | 0.18 | 82.8 | 15.4 | 46.5 | model |

The leaves, each signed off alone in the same run:

| Leaf | Size (um) | Row | Limit | tt | ss | ff | sf | fs | View |
|---|---|---|---|---:|---:|---:|---:|---:|---|
| Row decoder | 24.71 x 81.23 | RDEN to the selected RWL at 90 %, sixteen columns' wordline (ns) | at most 0.6 | 0.336 | 0.552 | 0.276 | 0.433 | 0.370 | extracted |
| Timer | 31.06 x 22.97 | CLK to CLKD against flow/constraint.sdc, worse edge (%) | within 5 |  | 1.43 | 1.48 |  |  | extracted, kit cells extracted |
| Sleep footer | 3.95 x 16.75 | FOOTER_ON to VVSS below 50 mV from 476 mV, the array's 1.83 pF (ns) | at most 1.0 | 0.448 | 0.587 | 0.395 | 0.553 | 0.627 | extracted |
| VREF decoupling | 47.0 x 47.0 | capacitance at VREF, small signal (pF) | at least 3.0 | 3.76 | 4.20 | 3.33 | 3.76 | 3.76 | extracted |

The dummy row (63.2 x 1.94 um) has no row of its own, and its DRC and LVS are those of the whole macro, which passed in the same run (signoff/macro.toml).

The logic and its flow, from the same run:

| Figure | Limit | Value | View |
|---|---|---:|---|
| Failed checks of the logic's testbench around the model | 0 | 0 | model |
| Outputs of the logic unknown after reset, Icarus | 0 | 0 | RTL |
| Routing violations, stock OpenROAD flow | 0 | 0 | routed logic |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.000 ns | routed logic |
| Worst hold slack, same corners | at least 0 ns | 0.041 ns | routed logic |

The setup slack is 0.000 ns because the wake latch borrows time from the clock's low phase when WAKE_DONE arrives late, 0.9 ns before the edge at ss. The borrow has 0.11 ns to spare, and the next worst path, from the wake latch to the read clock gate, has 0.038 ns. The hold slack's path is WE into its request latch at the fast corner. The logic has no clock tree. One kit clkbuf_16 clocks every register and latch and, through CLKT, the timer, so CLKD lags the registers' own clock, and the transistor benches simulate the routed netlist. flow/constraint.sdc takes the timer's and predecode's delays from the drawn timer and decoder (`make flow-delays`).

## Curves

A read of a 0 at ss, 1.62 V, -40 C, every leaf extracted. SE fires once RBL has swung well below VREF, and Q follows about a nanosecond later.

![Read at ss](read_ss.png)

Wake from the DC solution of the sleeping macro at ss, from the wake bench, which integrates by Gear (`make wake-trace`, runs/2026-12-26-wake-method.md). SLEEP falls t_WS before the edge, FOOTER_ON rises at once, VVSS discharges, WAKE_DONE rises and the edge serves the read, with READY rising at it. READY's dip before its edge is the output stage's feedthrough.

![Wake at ss](wake.png)

The hold butterfly of the worst mismatch sample, with the cell's VVSS at the sleeping macro's settled level.

![Hold butterfly](butterfly.png)

Sleep current by corner (whole macro) and by block. The split by block is from runs/2026-12-26-sleep-by-block.md, with every block on a supply of its own and from its schematic.

![Sleep current](sleep_current.png)

The drawn bit column, on its side in two halves: the sense amplifier at the top left, the sixteen cells in the middle and the write driver at the bottom right. Then the other drawn leaves, left to right the row decoder, the timer, the sleep footer, the VREF decoupling and the dummy row.

![The drawn bit column](column_layout.png)

![The drawn leaves](leaves_layout.png)

The curves are written by benches/datasheet_plots.py (`make datasheet-plots`) from the run folders of the macro sign-off in the clean-clone CI run on 65db516, from the wake bench run at ss on the same design and from the sleep-by-block record; the layout pictures by layout/picture.py.

## Layout

The macro is assembled by layout/macro.py from the drawn leaves and the logic's routed GDS, with straight wires between them and no router. The sixteen columns abut at a 3.95 um pitch. The row decoder sits on their left, its wordlines carried across a 33 um gap on metal 1, and the timer sits in that gap beside the sense amplifiers, so SE meets the columns' SE band. The dummy row lies across the top of the columns, with one cell's read and write gates at every pitch. The sleep footer and the VREF decoupling are on the right of the array. The logic spans the top edge. Its inputs are the macro's input pins, and each of its outputs drops on metal 4 straight down to its leaf (ADDR, RDEN and WREN onto metal-3 risers in the decoder, CLKT, CLKD, SLEEPT and the wordline flags onto the timer, DIN onto each column's write driver). The stock flow places the logic's pins at the x positions that the assembly plans from the leaves (flow/floorplan.tcl), and the assembly stops with an error where a pin is off its wire.

![The whole macro](macro_layout.png)

| Figure | smidge8t | The kit's 1 kbyte OpenRAM macro |
|---|---|---|
| Size | 169.47 x 125.095 um | 479.78 x 397.5 um |
| Area | 21,200 um2 | 190,713 um2 |
| Bits | 256 | 8,192 |
| Bits per mm2 | 12,076 | 42,955 |

The sixteen columns' cell arrays take 3,089 um2, 15 % of the macro, so the periphery sets the density of a macro this small. The 8T cell is 3.95 x 3.055 um. The area is from the whole macro's LVS in signoff/macro.toml (smidge8t.area_um2).

## Abstract and placement

Magic writes the abstract (lef/smidge8t.lef) from the assembled GDS, with every layer but the pins obstructed. Metal 5 is empty, so the integrator's grid can pass over the macro.

| Pin | Direction | Use | Layer | Where |
|---|---|---|---|---|
| A_0..A_3 | input | signal | met2 | top edge, x = 6, 10, 14, 18 um |
| CLK | input | clock | met2 | top edge, x = 30 um |
| RST_N, SLEEP, RE, WE | input | signal | met2 | top edge, x = 34, 38, 42, 46 um |
| READY | output | signal | met2 | top edge, x = 50 um |
| D_0..D_15 | input | signal | met2 | top edge, x = 60.07 + 3.95 k um |
| Q_0..Q_15 | output | signal | met2 | bottom edge, x = 59.795 + 3.95 k um |
| VREF | input | analog | met4 | right edge, y = 23.0 to 24.0 um |
| VDD | inout | power | met4 | six straps 1.6 um wide over the whole height, x = 9.95, 40.87, 58.37, 74.17, 89.97, 105.77 um |
| VSS | inout | ground | met4 | six straps 1.6 um wide over the whole height, x = 18.96, 35.97, 61.57, 77.37, 93.17, 108.97 um |

Pin x positions are the pin's centre. The macro is placed in the stock flow with its abstract in ADDITIONAL_LEFS, its GDS (`make macro-layout` writes build/gds/smidge8t.gds) in ADDITIONAL_GDS, and an empty module with the blackbox attribute for synthesis. The platform's macro grid connects it on metal 4 and metal 5: its metal-5 straps cross the VDD and VSS straps and drop a via4 at every crossing. There is no Liberty view, so the flow treats the macro as a black box to timing, and the paths into and out of it are the integrator's to constrain. `make placement-trial` places the macro in a small design through the stock flow to its final GDS (runs/2026-12-26-placement-trial.md, commit 40f5dce): the stock grid reached all six straps of each net with 30 via4 per net, check_power_grid passed and routing left no DRC marker.

## Feedback and start-up

The macro contains no linear feedback amplifier, so no stability row applies. The StrongARM latches and the SR latches are regenerative by design. The StrongARM resets with SE low in every cycle, and the SR latch holds Q until the next read sets it. The bitcells are latches whose hold margin is a row of its own. The clamp is a diode-connected NMOS with a single operating point, and the tapered footer driver and the timer's chains are plain logic, so no block is self-biased and none has a start-up hazard. Wake is the macro's start-up, and the wake-to-read rows measure it at every corner.
