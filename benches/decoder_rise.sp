smidge8t decoder: RDEN to the selected read wordline, one extracted decoder with sixteen columns on every wordline

.param edge=0.5n

VDD VDD 0 {vdd}

* word 15 selected, writes off
VA0 ADDR_0 0 {vdd}
VA1 ADDR_1 0 {vdd}
VA2 ADDR_2 0 {vdd}
VA3 ADDR_3 0 {vdd}
VWREN WREN 0 0

* RDEN from the cell that drives it in the logic (build/logic/smidge8t_ctrl.spice, Xrden_driver)
VRDEN RDEN_SRC 0 PWL(0 0 {edge} 0 {edge+0.1n} {vdd})
XBRDEN RDEN_SRC 0 0 VDD VDD RDEN sky130_fd_sc_hd__clkbuf_8

XDEC ADDR_0 ADDR_1 ADDR_2 ADDR_3 RDEN WREN
+ RWL_0 RWL_1 RWL_2 RWL_3 RWL_4 RWL_5 RWL_6 RWL_7 RWL_8 RWL_9 RWL_10 RWL_11 RWL_12 RWL_13 RWL_14 RWL_15
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15
+ DRWL DWWL VDD 0 row_decoder

* Sixteen columns on a read wordline: the RA gate of each cell, its bitline precharged and its
* stack on, as in a cell holding a 1.
.subckt columns_rwl RWL VDD VSS
* 0.964 fF on RWL_k in build/extracted/column.spice, times 16
CWIRE RWL VSS 15.4f
XRA0 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA1 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA2 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA3 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA4 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA5 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA6 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA7 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA8 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA9 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA10 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA11 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA12 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA13 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA14 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA15 VDD RWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends columns_rwl

* Sixteen columns on a write wordline: both PG gates of each cell, bitlines precharged, Q low and QB high.
.subckt columns_wwl WWL VDD VSS
* 1.33 fF on WWL_k in build/extracted/column.spice, times 16
CWIRE WWL VSS 21.3f
XPGL0 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR0 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL1 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR1 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL2 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR2 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL3 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR3 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL4 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR4 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL5 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR5 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL6 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR6 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL7 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR7 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL8 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR8 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL9 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR9 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL10 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR10 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL11 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR11 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL12 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR12 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL13 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR13 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL14 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR14 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGL15 VDD WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XPGR15 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
.ends columns_wwl

XR0 RWL_0 VDD 0 columns_rwl
XR1 RWL_1 VDD 0 columns_rwl
XR2 RWL_2 VDD 0 columns_rwl
XR3 RWL_3 VDD 0 columns_rwl
XR4 RWL_4 VDD 0 columns_rwl
XR5 RWL_5 VDD 0 columns_rwl
XR6 RWL_6 VDD 0 columns_rwl
XR7 RWL_7 VDD 0 columns_rwl
XR8 RWL_8 VDD 0 columns_rwl
XR9 RWL_9 VDD 0 columns_rwl
XR10 RWL_10 VDD 0 columns_rwl
XR11 RWL_11 VDD 0 columns_rwl
XR12 RWL_12 VDD 0 columns_rwl
XR13 RWL_13 VDD 0 columns_rwl
XR14 RWL_14 VDD 0 columns_rwl
XR15 RWL_15 VDD 0 columns_rwl
XW0 WWL_0 VDD 0 columns_wwl
XW1 WWL_1 VDD 0 columns_wwl
XW2 WWL_2 VDD 0 columns_wwl
XW3 WWL_3 VDD 0 columns_wwl
XW4 WWL_4 VDD 0 columns_wwl
XW5 WWL_5 VDD 0 columns_wwl
XW6 WWL_6 VDD 0 columns_wwl
XW7 WWL_7 VDD 0 columns_wwl
XW8 WWL_8 VDD 0 columns_wwl
XW9 WWL_9 VDD 0 columns_wwl
XW10 WWL_10 VDD 0 columns_wwl
XW11 WWL_11 VDD 0 columns_wwl
XW12 WWL_12 VDD 0 columns_wwl
XW13 WWL_13 VDD 0 columns_wwl
XW14 WWL_14 VDD 0 columns_wwl
XW15 WWL_15 VDD 0 columns_wwl

.tran 5p 2.5n 0 5p

.control
set num_threads=1
save v(vdd) v(rden) v(rwl_0) v(rwl_1) v(rwl_2) v(rwl_3) v(rwl_4) v(rwl_5) v(rwl_6) v(rwl_7)
+ v(rwl_8) v(rwl_9) v(rwl_10) v(rwl_11) v(rwl_12) v(rwl_13) v(rwl_14) v(rwl_15) v(wwl_15) v(drwl)
run
let vdd_level = v(vdd)[0]

* every other read wordline and the selected write wordline must stay low
let wrong_rwl_v = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let peak = vecmax(v(rwl_$k))
  if peak gt wrong_rwl_v
    let wrong_rwl_v = peak
  end
end
let wrong_wwl_v = vecmax(v(wwl_15))
echo "wrong_rwl_v = $&wrong_rwl_v"
echo "wrong_wwl_v = $&wrong_wwl_v"
if wrong_rwl_v gt 0.1
  echo "decoder: an unselected read wordline rose above 0.1 V"
  quit 1
end
if wrong_wwl_v gt 0.1
  echo "decoder: the write wordline rose on a read"
  quit 1
end

meas tran rden_half when v(rden)=0.5*vdd_level rise=1
meas tran rwl_high when v(rwl_15)=0.9*vdd_level rise=1
meas tran drwl_high when v(drwl)=0.9*vdd_level rise=1
let rwl_rise_ns = (rwl_high - rden_half) * 1e9
let drwl_rise_ns = (drwl_high - rden_half) * 1e9
echo "rwl_rise_ns = $&rwl_rise_ns"
echo "drwl_rise_ns = $&drwl_rise_ns"
.endc
.end
