# smidge8t datasheet

smidge8t is a 16-word by 16-bit synchronous single-port SRAM hard macro on SKY130 (sky130A, 1.8 V core devices) with a data-retaining sleep mode. It holds the per-lane equalizer coefficients of an optical link and sleeps between bursts. The bitcell is an 8T cell, a 6T write core with a separate two-transistor read port, so a read never disturbs the stored node and the core is sized for hold and write alone. In sleep an NMOS footer cuts the array's virtual ground (VVSS) from VSS and a diode-connected NMOS clamp holds VVSS a few hundred millivolts above ground, so the cells keep their data on a reduced supply. Every transistor is sized by the gm/ID method from lookup tables of the kit's devices.

## How it works

The logic (smidge8t_ctrl, kit standard cells) registers A and D at the rising edge of its clock root, a kit clock buffer on CLK that also clocks the analog timer. The read and write requests and the sleep handshake (SLEEP and WAKE_DONE) are held by latches that close at the same edge. The timer delays the clock root's output into CLKD, a replica of the registers' clock-to-output and the predecode, and two kit clock gates turn the high phase of CLKD into the read or write wordline enable. The row decoder (2+2 predecode, NAND3 per row) raises one read wordline (RWL) or write wordline (WWL).

A read turns the read-bitline precharge off, raises RWL, and a cell whose QB is high discharges its read bitline (RBL). The timer fires the sense enable (SE) from a dummy wordline loaded like a real one, so SE tracks the wordline across corners. Each column's StrongARM latch compares RBL with VREF, an NAND SR latch holds the result and a buffer drives Q. Q holds its value until the next read. A write pulls WBL or WBLB low from the registered D while WEN is high, raises WWL and flips the cell. The precharges return only after the dummy wordline has fallen, so no precharge fights an open cell.

Sleep is entered at a rising edge that samples SLEEP high. The wake latch closes low, AWAKE and READY fall, no wordline opens, and the footer turns off. VVSS then rises until the array's leakage equals the clamp's current. The wordline drivers stay on VDD and VSS, so every wordline is held at VSS, below VVSS.

Wake starts without a clock. FOOTER_ON is the OR of AWAKE and SLEEP low, so the fall of SLEEP turns the footer on at once and VVSS discharges. The timer raises WAKE_DONE once the footer, VVSS and the precharges have had time to settle. The wake latch samples SLEEP low and WAKE_DONE high at a rising edge, AWAKE copies it after the edge, and the clock gates follow the same sample, so that edge already serves an access, with READY rising at it. RST_N clears AWAKE, so the macro resets into sleep.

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
| VREF | analog input | sense reference, VDD - 250 mV nominal, through its source impedance (1 kOhm in the benches) |
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for array, periphery and logic |

## Timing

| Parameter | Value | Note |
|---|---|---|
| Clock | 100 MHz | from outside |
| Synchronous inputs | set up before the rising edge | the benches change them at the falling edge |
| t_WS, SLEEP fall to the serving edge | at least 4 ns | a later fall is served one edge later |
| Read access, CLK to Q | 4.21 ns at -40 C, 4.06 ns at 100 C | ss, 1.62 V, extracted column |
| Wake to read, release exactly t_WS before the edge | 6.09 to 8.30 ns | over the five corners |
| Wake to read, worst permitted release | 16.24 to 18.48 ns | over the five corners, at most 20 ns |

The access and wake figures are from the clean-clone CI run on eac17ef (schematic blocks, extracted column). A release just too late for an edge waits one clock period more, so the worst permitted wake-to-read is one period plus t_WS plus the read access. The release sweep (runs/2026-12-26-release-sweep.md) moved SLEEP's fall over one period in 0.5 ns steps at ss, fs and sf and found every fall at least t_WS before an edge served at that edge, every later fall served at the next edge or the first, and no wrong bit.

## Figures

Every figure below comes from the clean-clone CI run of 2026-12-26 on commit eac17ef. "Schematic, extracted column" means that every block is simulated from its schematic except the drawn column, which is Magic's extraction with capacitance. Mismatch rows give the worst sample of each corner.

| Figure | Limit | tt | ss | ff | sf | fs | View |
|---|---|---:|---:|---:|---:|---:|---|
| Wrong bits over the proof | 0 | 0 | 0 | 0 | 0 | 0 | schematic, extracted column |
| Wake to read, worst permitted release (ns) | at most 20 | 16.75 | 18.48 | 16.24 | 17.45 | 17.34 | schematic, extracted column |
| Wake to read, release exactly t_WS before the edge (ns) |  | 6.66 | 8.30 | 6.09 | 7.37 | 7.34 | schematic, extracted column |
| Read access, CLK to Q (ns) | at most 5 |  | 4.21 at -40 C, 4.06 at 100 C |  |  |  | schematic, extracted column |
| Read margin, worst of 10 mismatch samples (mV) | at least 120 | 334 | 341 | 331 | 328 | 334 | schematic, extracted column |
| Read margin of the column alone, worst of 10 samples (mV) | at least 120 | 335 | 332 | 362 | 346 | 338 | extracted column |
| Hold SNM, worst of 20 mismatch samples (mV) | at least 120 | 601 | 445 | 560 | 458 | 252 | schematic test cell, VVSS from the macro |
| Sleep current (nA) | at most 8000 at ff | 9.2 | 11.1 | 93.2 | 24.2 | 42.8 | schematic, extracted column |
| Awake idle current, clock stopped (nA) |  | 49.3 | 100.9 | 157.8 | 99.9 | 57.1 | schematic, extracted column |
| Sleep over idle current (%) | at most 25 (stretch) | 18.7 | 11.0 | 59.1 | 24.3 | 74.9 | schematic, extracted column |
| VVSS asleep (mV) |  | 263 | 242 | 377 | 259 | 476 | schematic, extracted column |
| Active power, reads and writes at 100 MHz (mW) | at most 1 | 0.546 |  |  |  |  | schematic, extracted column |
| VREF kick, sixteen sense amplifiers (mV) | at most 30 | 17.4 | 12.0 | 24.1 | 15.6 | 14.3 | schematic |
| Read-1 threshold, least RBL above VREF read as 1 (mV) |  | 78 | 70 | 91 | 76 | 64 | schematic |
| Model read access (ns) |  | 2.60 | 4.21 | 2.08 | 3.37 | 3.36 | model |
| Model against transistors, read access (%) | at most 15 | 1.16 | 0.11 | 1.72 | 0.01 | 0.04 | model, schematic with extracted column |
| Model wake to read, release t_WS before the edge (ns) |  | 6.60 | 8.21 | 6.08 | 7.37 | 7.36 | model |
| Model sleep current (nA) |  | 4.9 | 3.5 | 94.1 | 20.6 | 44.8 | model |

The sleep and idle currents below 100 nA (tt, ss, sf and fs) are averages over a transient and lie within its numerical error. At ss the idle average was -66 nA in the CI run on 92b101e and 101 nA in the next, and with a 10 ns step limit in place of 1 ns the deck of the first gives 3.4 nA asleep and 265 nA idle (runs/2026-12-26-idle-window.md). At those corners the sleep over idle ratio is not a valid figure, and the model's sleep current, taken from operating points of each block, is the better estimate of the retention current. At ff the two step limits give 92.7 and 94.0 nA asleep.

The logic and its flow, from the same run:

| Figure | Limit | Value | View |
|---|---|---:|---|
| Failed checks of the logic's testbench around the model | 0 | 0 | model |
| Outputs of the logic unknown after reset, Icarus | 0 | 0 | RTL |
| Routing violations, stock OpenROAD flow | 0 | 0 | routed logic |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.000 ns | routed logic |
| Worst hold slack, same corners | at least 0 ns | 0.046 ns | routed logic |

The setup slack is 0.000 ns because the wake latch borrows time from the clock's low phase when WAKE_DONE arrives late, 0.8 ns before the edge at ss. The borrow has 0.39 ns to spare, and the next worst paths, from the wake latch to the clock gates and from the address registers to the decoder against RDEN, have 0.121 and 0.130 ns. The hold slack's path is WE into its request latch at the fast corner. The logic has no clock tree. One kit clkbuf_16 clocks every register and latch and, through CLKT, the timer, so CLKD lags the registers' own clock, and the transistor benches simulate the routed netlist.

## Curves

A read of a 0 at ss, 1.62 V, -40 C on the extracted column. SE fires once RBL has swung well below VREF, and Q follows about a nanosecond later.

![Read at ss](read_ss.png)

Wake from the DC solution of the sleeping macro at ss. SLEEP falls exactly t_WS before the edge, FOOTER_ON rises at once, VVSS discharges, WAKE_DONE rises and the edge serves the read, with READY rising at it.

![Wake at ss](wake.png)

The hold butterfly of the worst mismatch sample, with the cell's VVSS at the sleeping macro's settled level.

![Hold butterfly](butterfly.png)

Sleep current by corner (whole macro) and by block. The split by block is from runs/2026-12-25-sleep-by-block.md, on the logic before the clock root and the wake latch, because the rerun on the present logic did not finish.

![Sleep current](sleep_current.png)

The drawn bit column, on its side in two halves: the sense amplifier at the top left, the sixteen cells in the middle and the write driver at the bottom right.

![The drawn bit column](column_layout.png)

The curves are written by benches/datasheet_plots.py (`make datasheet-plots`) from the run folders of the macro sign-off in the clean-clone CI run on eac17ef and from the sleep-by-block record; the column's picture by layout/picture.py.

## Feedback and start-up

The macro contains no linear feedback amplifier, so no stability row applies. The StrongARM latches and the SR latches are regenerative by design. The StrongARM resets with SE low in every cycle, and the SR latch holds Q until the next read sets it. The bitcells are latches whose hold margin is a row of its own. The clamp is a diode-connected NMOS with a single operating point, and the tapered footer driver and the timer's chains are plain logic, so no block is self-biased and none has a start-up hazard. Wake is the macro's start-up, and the wake-to-read rows measure it at every corner.
