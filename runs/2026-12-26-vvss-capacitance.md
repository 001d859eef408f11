# VVSS capacitance of the extracted column, 2026-12-26

We stepped one extracted column's VVSS from the fs sleep level of 476 mV to 0 through a voltage source, with the cells holding data, and integrated the source's current. The charge divided by 476 mV is the column's VVSS capacitance, and sixteen of them are the array's load in the footer's settle bench (benches/footer_settle.sp).

Run at commit 084587d on branch leaf-footer, on the column drawn by `make layout` and extracted by `signoff extract signoff/column.toml`. The deck ran in plain ngspice from the project's root (`ngspice -b vvss_fs_0.sp`, about 5 s), with the kit's corner library, so it is not a sign-off run.

The step falls in 100 ps at 2 ns. The charge is integrated from 1.5 to 4.5 ns, and the cells' leakage, averaged from 4.5 to 5 ns, is taken off over the same 3 ns (about 4 aC at fs, against 55 fC). Every wordline is low and the bitlines are precharged. The sense amplifier and write driver sit on VSS, so their state does not matter here. The storage nodes start with their low side at 476 mV. The deck prints cells 0 and 1 at the end, and they held their data in every run.

| Corner | Every word 0 | Every word 1 | Checkerboard |
|---|---|---|---|
| fs, 1.62 V, 100 C | 114.6 fF | 104.0 fF | 110.0 fF |
| tt, 1.80 V, 27 C | 109.7 fF | 100.0 fF | 105.6 fF |
| ss, 1.62 V, -40 C | 112.2 fF | 102.2 fF | 107.9 fF |
| ff, 1.98 V, 100 C | 106.5 fF | 97.4 fF | 102.6 fF |
| sf, 1.62 V, 100 C | 104.7 fF | 96.0 fF | 101.1 fF |

A stored 0 leaves qb high, so the read port's lower device is on and its stack node follows VVSS as well. Every word 0 is therefore the larger pattern at every corner. The bench takes the largest figure, fs with every word 0: 16 x 114.6 fF = 1.83 pF. The wire that joins the sixteen columns' VVSS straps to the footer is not drawn yet and is not included.

The deck for fs with every word 0 follows. The other decks differ in the corner's library, temperature and supply, and in the `.ic` lines, where a stored 1 sets q to VDD and qb to 476 mV.

```
vvss capacitance of one extracted column at fs, data 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice fs
.include build/extracted/column.spice
.temp 100
VDD VDD 0 1.62
VLOW LOW 0 0
VREF VREF 0 1.37
VVVSS VVSS 0 PWL(0 0.476 2n 0.476 2.1n 0)
* wordlines off, bitlines precharged, sense and write off
XCOL LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW RBL WBL WBLB LOW LOW LOW LOW LOW Q VREF VDD VVSS 0 column
.ic v(xcol.xcell0_q)=0.476 v(xcol.xcell0_qb)=1.62
.ic v(xcol.xcell1_q)=0.476 v(xcol.xcell1_qb)=1.62
.ic v(xcol.xcell2_q)=0.476 v(xcol.xcell2_qb)=1.62
.ic v(xcol.xcell3_q)=0.476 v(xcol.xcell3_qb)=1.62
.ic v(xcol.xcell4_q)=0.476 v(xcol.xcell4_qb)=1.62
.ic v(xcol.xcell5_q)=0.476 v(xcol.xcell5_qb)=1.62
.ic v(xcol.xcell6_q)=0.476 v(xcol.xcell6_qb)=1.62
.ic v(xcol.xcell7_q)=0.476 v(xcol.xcell7_qb)=1.62
.ic v(xcol.xcell8_q)=0.476 v(xcol.xcell8_qb)=1.62
.ic v(xcol.xcell9_q)=0.476 v(xcol.xcell9_qb)=1.62
.ic v(xcol.xcell10_q)=0.476 v(xcol.xcell10_qb)=1.62
.ic v(xcol.xcell11_q)=0.476 v(xcol.xcell11_qb)=1.62
.ic v(xcol.xcell12_q)=0.476 v(xcol.xcell12_qb)=1.62
.ic v(xcol.xcell13_q)=0.476 v(xcol.xcell13_qb)=1.62
.ic v(xcol.xcell14_q)=0.476 v(xcol.xcell14_qb)=1.62
.ic v(xcol.xcell15_q)=0.476 v(xcol.xcell15_qb)=1.62
.tran 2p 5n 0 10p
.control
set num_threads=1
save v(vvss) i(vvvss) v(xcol.xcell0_q) v(xcol.xcell0_qb) v(xcol.xcell1_q) v(xcol.xcell1_qb)
run
meas tran charge integ i(vvvss) from=1.5n to=4.5n
meas tran leak avg i(vvvss) from=4.5n to=5n
meas tran leak_before avg i(vvvss) from=1n to=1.5n
meas tran q0 find v(xcol.xcell0_q) at=4.9n
meas tran qb0 find v(xcol.xcell0_qb) at=4.9n
meas tran q1 find v(xcol.xcell1_q) at=4.9n
meas tran qb1 find v(xcol.xcell1_qb) at=4.9n
let net = charge - leak * 3n
let column_ff = abs(net) / 0.476 * 1e15
echo "column_ff = $&column_ff"
let array_pf = 16 * column_ff / 1000
echo "array_pf = $&array_pf"
.endc
.end
```
