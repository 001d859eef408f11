smidge8t column_read: one column alone, a write, then a read 0 and a read 1 over the leakiest background
.include blocks/column.spice
.include blocks/vref_decap.spice

* Edges as in the macro's reads at ff and ss: PRE_N releases 0.11 to 0.24 ns before RWL,
* and SE follows RWL by 0.44 to 0.93 ns. The read 0 takes the earliest SE of any corner
* (least discharge) and the read 1 the latest (most leakage).
.param pre_before=0.2n
.param se_after_zero=0.44n
.param se_after_one=0.93n
.param period=10n
.param write=2n
.param read_zero={write+period}
.param read_one={read_zero+period}

VDD VDD 0 {vdd}
VVREF VREF_SRC 0 {vdd-0.25}
RVREF VREF_SRC VREF 1k
XCREF VREF 0 vref_decap

* controls through kit buffers from 100 ps edges
VPRE PRE_SRC 0 PWL(0 0 {read_zero-pre_before} 0 {read_zero-pre_before+0.1n} {vdd} {read_zero+0.6*period} {vdd}
+ {read_zero+0.6*period+0.1n} 0 {read_one-pre_before} 0 {read_one-pre_before+0.1n} {vdd})
XBPRE PRE_SRC 0 0 VDD VDD PRE_N sky130_fd_sc_hd__buf_4
VRWL0 RWL0_SRC 0 PWL(0 0 {read_zero} 0 {read_zero+0.1n} {vdd} {read_zero+0.5*period} {vdd} {read_zero+0.5*period+0.1n} 0)
XBRWL0 RWL0_SRC 0 0 VDD VDD RWL_0 sky130_fd_sc_hd__buf_4
VRWL15 RWL15_SRC 0 PWL(0 0 {read_one} 0 {read_one+0.1n} {vdd} {read_one+0.5*period} {vdd} {read_one+0.5*period+0.1n} 0)
XBRWL15 RWL15_SRC 0 0 VDD VDD RWL_15 sky130_fd_sc_hd__buf_4
VSE SE_SRC 0 PWL(0 0 {read_zero+se_after_zero} 0 {read_zero+se_after_zero+0.1n} {vdd}
+ {read_zero+0.5*period} {vdd} {read_zero+0.5*period+0.1n} 0
+ {read_one+se_after_one} 0 {read_one+se_after_one+0.1n} {vdd}
+ {read_one+0.5*period} {vdd} {read_one+0.5*period+0.1n} 0)
XBSE SE_SRC 0 0 VDD VDD SE sky130_fd_sc_hd__buf_4
VLOW LOW_SRC 0 0
XBLOW LOW_SRC 0 0 VDD VDD LOW sky130_fd_sc_hd__buf_2
VHIGH HIGH_SRC 0 {vdd}
XBHIGH HIGH_SRC 0 0 VDD VDD HIGH sky130_fd_sc_hd__buf_2

* write 1 into word 15: precharge off, WEN, then the wordline, released in reverse order
VWPRE WPRE_SRC 0 PWL(0 0 {write-0.3n} 0 {write-0.2n} {vdd} {write+0.6*period} {vdd} {write+0.6*period+0.1n} 0)
XBWPRE WPRE_SRC 0 0 VDD VDD WPRE_N sky130_fd_sc_hd__buf_4
VWEN WEN_SRC 0 PWL(0 0 {write-0.1n} 0 {write} {vdd} {write+0.55*period} {vdd} {write+0.55*period+0.1n} 0)
XBWEN WEN_SRC 0 0 VDD VDD WEN sky130_fd_sc_hd__buf_4
VWWL15 WWL15_SRC 0 PWL(0 0 {write} 0 {write+0.1n} {vdd} {write+0.5*period} {vdd} {write+0.5*period+0.1n} 0)
XBWWL15 WWL15_SRC 0 0 VDD VDD WWL_15 sky130_fd_sc_hd__buf_4

* idle wordlines low
XCOL RWL_0 LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW RWL_15
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW WWL_15
+ RBL WBL WBLB PRE_N WPRE_N SE WEN HIGH Q VREF VDD 0 0 column

* Q loads a kit flip-flop and 10 fF
XQFF LOW Q 0 0 VDD VDD QFF sky130_fd_sc_hd__dfxtp_1
CQ Q 0 10f

* every word holds 0, so its QB turns the read stack on, until word 15 is written.
* The latch starts at 1, opposite to the first read.
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd}
.ic v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={vdd}
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd}
.ic v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdd}
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd}
.ic v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd}
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd}
.ic v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdd}
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd}
.ic v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdd}
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd}
.ic v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdd}
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd}
.ic v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdd}
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd}
.ic v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd}
.ic v(xcol.xsense_data)={vdd} v(xcol.xsense_data_n)=0

.tran 10p 30n 0 50p

.control
set num_threads=1
save v(vdd) v(vref) v(rbl) v(se) v(q) v(xcol.xcell0_q) v(xcol.xcell15_q)
run
let half = v(vdd)[0] / 2
let read_zero_start = 11n

* the pinned cells must hold their bits, or the figures below mean nothing
let held = (v(xcol.xcell0_q)[0] lt half) + (v(xcol.xcell15_q)[0] lt half)
echo "held_cells = $&held"
if held ne 2
  echo "column_read: the initial conditions did not reach the column's cells"
  quit 1
end

meas tran written find v(xcol.xcell15_q) at=$&read_zero_start
let write_ok = written gt half
echo "write_ok = $&write_ok"
if write_ok eq 0
  echo "column_read: word 15 was not written"
  quit 1
end

meas tran se_zero when v(se)=half rise=1
meas tran se_one when v(se)=half rise=2
meas tran rbl_zero find v(rbl) at=$&se_zero
meas tran rbl_one find v(rbl) at=$&se_one
meas tran vref_zero find v(vref) at=$&se_zero
meas tran vref_one find v(vref) at=$&se_one
meas tran q_zero when v(q)=half fall=1
meas tran q_one when v(q)=half rise=1 from=$&se_one

let margin_zero_mv = (vref_zero - rbl_zero) * 1000
let margin_one_mv = (rbl_one - vref_one) * 1000
let margin_mv = margin_zero_mv
if margin_one_mv lt margin_mv
  let margin_mv = margin_one_mv
end
let sense_zero_ns = (q_zero - se_zero) * 1e9
let sense_one_ns = (q_one - se_one) * 1e9
echo "margin_zero_mv = $&margin_zero_mv"
echo "margin_one_mv = $&margin_one_mv"
echo "margin_mv = $&margin_mv"
echo "sense_zero_ns = $&sense_zero_ns"
echo "sense_one_ns = $&sense_one_ns"
.endc
.end
