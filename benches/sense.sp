smidge8t sense: sixteen sense amplifiers on one VREF, kick and read-1 threshold
.include blocks/sense_amp.spice
.include blocks/vref_decap.spice

* devices whose terminals have not moved are bypassed, which saved a seventh of a run
.options bypass=1

.csparam supply={vdd}
.param period=3n
.param vref0={vdd-0.25}

* Supplies and reference
VDD vdd 0 {vdd}
VSS vss 0 0
VREFSRC vref_src 0 {vref0}
RREF vref_src vref 1k
XCREF vref vss vref_decap

* Clocks through kit inverters
VPREIN pre_in 0 PULSE({vdd} 0 0.2n 100p 100p 1.65n {period})
VSEIN se_in 0 PULSE({vdd} 0 1.0n 100p 100p 0.8n {period})
VRWLIN rwl_in 0 PULSE({vdd} 0 0.3n 100p 100p 1.5n {period})
VSAMPLEIN sample_in 0 PULSE(0 {vdd} 0.85n 100p 100p 1.05n {period})
XDPRE pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__inv_2
XDSE se_in vss vss vdd vdd se sky130_fd_sc_hd__inv_8
XDRWL rwl_in vss vss vdd vdd rwl sky130_fd_sc_hd__inv_2
XDSAMPLE sample_in vss vss vdd vdd sample sky130_fd_sc_hd__inv_2
XDSAMPLEN sample vss vss vdd vdd sample_n sky130_fd_sc_hd__inv_2

* Timed column, cell reads 1, 0, 1, 0, then 1
* The 15 idle cells hold QB high, the leakiest background for a read 1, and are
* lumped into one device pair of their total width and junctions.
VBITIN bit_in 0 PWL(0 {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0 12n 0 12.1n {vdd})
XDBIT bit_in vss vss vdd vdd bit_n sky130_fd_sc_hd__inv_1
XRA rbl rwl read_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD read_stack bit_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDLEA1 rbl vss idle_stack vss sky130_fd_pr__nfet_01v8 W=6.3 L=0.15 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
XIDLED1 idle_stack vdd vss vss sky130_fd_pr__nfet_01v8 W=6.3 L=0.15 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWIRE1 rbl vss 9f
X1 rbl vref pre_n se q vdd vss sense_amp
CQ1 q vss 10f
XFF1 vss q vss vss vdd vdd flop_1 sky130_fd_sc_hd__dfxtp_1

* Swept columns
* Each RBL carries its 16 idle read devices, lumped as above, and the wire. A
* transmission gate sets it from the level source and opens 0.15 ns before SE, so
* the kickback lands on a floating line. Their own precharge stays off because it
* would fight the gate. The level steps while the gate is on:
* cycle 0 RBL at VDD, cycle 1 at 0 V, cycles 2 and 3 at VREF +120 mV and -120 mV,
* then VREF -20 mV to +120 mV in 4 mV steps.
RLEVEL level_src level 100
VLEVEL level_src 0 PWL(0 {vdd}
+ 2.1n {vdd} 2.15n 0
+ 5.1n 0 5.15n {vref0+0.120}
+ 8.1n {vref0+0.120} 8.15n {vref0-0.120}
+ 11.1n {vref0-0.120} 11.15n {vref0-0.020}
+ 14.1n {vref0-0.020} 14.15n {vref0-0.016}
+ 17.1n {vref0-0.016} 17.15n {vref0-0.012}
+ 20.1n {vref0-0.012} 20.15n {vref0-0.008}
+ 23.1n {vref0-0.008} 23.15n {vref0-0.004}
+ 26.1n {vref0-0.004} 26.15n {vref0+0.000}
+ 29.1n {vref0+0.000} 29.15n {vref0+0.004}
+ 32.1n {vref0+0.004} 32.15n {vref0+0.008}
+ 35.1n {vref0+0.008} 35.15n {vref0+0.012}
+ 38.1n {vref0+0.012} 38.15n {vref0+0.016}
+ 41.1n {vref0+0.016} 41.15n {vref0+0.020}
+ 44.1n {vref0+0.020} 44.15n {vref0+0.024}
+ 47.1n {vref0+0.024} 47.15n {vref0+0.028}
+ 50.1n {vref0+0.028} 50.15n {vref0+0.032}
+ 53.1n {vref0+0.032} 53.15n {vref0+0.036}
+ 56.1n {vref0+0.036} 56.15n {vref0+0.040}
+ 59.1n {vref0+0.040} 59.15n {vref0+0.044}
+ 62.1n {vref0+0.044} 62.15n {vref0+0.048}
+ 65.1n {vref0+0.048} 65.15n {vref0+0.052}
+ 68.1n {vref0+0.052} 68.15n {vref0+0.056}
+ 71.1n {vref0+0.056} 71.15n {vref0+0.060}
+ 74.1n {vref0+0.060} 74.15n {vref0+0.064}
+ 77.1n {vref0+0.064} 77.15n {vref0+0.068}
+ 80.1n {vref0+0.068} 80.15n {vref0+0.072}
+ 83.1n {vref0+0.072} 83.15n {vref0+0.076}
+ 86.1n {vref0+0.076} 86.15n {vref0+0.080}
+ 89.1n {vref0+0.080} 89.15n {vref0+0.084}
+ 92.1n {vref0+0.084} 92.15n {vref0+0.088}
+ 95.1n {vref0+0.088} 95.15n {vref0+0.092}
+ 98.1n {vref0+0.092} 98.15n {vref0+0.096}
+ 101.1n {vref0+0.096} 101.15n {vref0+0.100}
+ 104.1n {vref0+0.100} 104.15n {vref0+0.104}
+ 107.1n {vref0+0.104} 107.15n {vref0+0.108}
+ 110.1n {vref0+0.108} 110.15n {vref0+0.112}
+ 113.1n {vref0+0.112} 113.15n {vref0+0.116}
+ 116.1n {vref0+0.116} 116.15n {vref0+0.120})

XIDLE2 rbl_2 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE2 rbl_2 vss 9f
XTGN2 level sample rbl_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP2 level sample_n rbl_2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2 rbl_2 vref vdd se q_2 vdd vss sense_amp
CQ2 q_2 vss 10f
XFF2 vss q_2 vss vss vdd vdd flop_2 sky130_fd_sc_hd__dfxtp_1

XIDLE3 rbl_3 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE3 rbl_3 vss 9f
XTGN3 level sample rbl_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP3 level sample_n rbl_3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 rbl_3 vref vdd se q_3 vdd vss sense_amp
CQ3 q_3 vss 10f
XFF3 vss q_3 vss vss vdd vdd flop_3 sky130_fd_sc_hd__dfxtp_1

XIDLE4 rbl_4 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE4 rbl_4 vss 9f
XTGN4 level sample rbl_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP4 level sample_n rbl_4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 rbl_4 vref vdd se q_4 vdd vss sense_amp
CQ4 q_4 vss 10f
XFF4 vss q_4 vss vss vdd vdd flop_4 sky130_fd_sc_hd__dfxtp_1

XIDLE5 rbl_5 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE5 rbl_5 vss 9f
XTGN5 level sample rbl_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP5 level sample_n rbl_5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 rbl_5 vref vdd se q_5 vdd vss sense_amp
CQ5 q_5 vss 10f
XFF5 vss q_5 vss vss vdd vdd flop_5 sky130_fd_sc_hd__dfxtp_1

XIDLE6 rbl_6 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE6 rbl_6 vss 9f
XTGN6 level sample rbl_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP6 level sample_n rbl_6 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X6 rbl_6 vref vdd se q_6 vdd vss sense_amp
CQ6 q_6 vss 10f
XFF6 vss q_6 vss vss vdd vdd flop_6 sky130_fd_sc_hd__dfxtp_1

XIDLE7 rbl_7 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE7 rbl_7 vss 9f
XTGN7 level sample rbl_7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP7 level sample_n rbl_7 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X7 rbl_7 vref vdd se q_7 vdd vss sense_amp
CQ7 q_7 vss 10f
XFF7 vss q_7 vss vss vdd vdd flop_7 sky130_fd_sc_hd__dfxtp_1

XIDLE8 rbl_8 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE8 rbl_8 vss 9f
XTGN8 level sample rbl_8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP8 level sample_n rbl_8 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X8 rbl_8 vref vdd se q_8 vdd vss sense_amp
CQ8 q_8 vss 10f
XFF8 vss q_8 vss vss vdd vdd flop_8 sky130_fd_sc_hd__dfxtp_1

XIDLE9 rbl_9 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE9 rbl_9 vss 9f
XTGN9 level sample rbl_9 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP9 level sample_n rbl_9 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X9 rbl_9 vref vdd se q_9 vdd vss sense_amp
CQ9 q_9 vss 10f
XFF9 vss q_9 vss vss vdd vdd flop_9 sky130_fd_sc_hd__dfxtp_1

XIDLE10 rbl_10 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE10 rbl_10 vss 9f
XTGN10 level sample rbl_10 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP10 level sample_n rbl_10 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X10 rbl_10 vref vdd se q_10 vdd vss sense_amp
CQ10 q_10 vss 10f
XFF10 vss q_10 vss vss vdd vdd flop_10 sky130_fd_sc_hd__dfxtp_1

XIDLE11 rbl_11 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE11 rbl_11 vss 9f
XTGN11 level sample rbl_11 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP11 level sample_n rbl_11 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X11 rbl_11 vref vdd se q_11 vdd vss sense_amp
CQ11 q_11 vss 10f
XFF11 vss q_11 vss vss vdd vdd flop_11 sky130_fd_sc_hd__dfxtp_1

XIDLE12 rbl_12 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE12 rbl_12 vss 9f
XTGN12 level sample rbl_12 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP12 level sample_n rbl_12 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X12 rbl_12 vref vdd se q_12 vdd vss sense_amp
CQ12 q_12 vss 10f
XFF12 vss q_12 vss vss vdd vdd flop_12 sky130_fd_sc_hd__dfxtp_1

XIDLE13 rbl_13 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE13 rbl_13 vss 9f
XTGN13 level sample rbl_13 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP13 level sample_n rbl_13 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X13 rbl_13 vref vdd se q_13 vdd vss sense_amp
CQ13 q_13 vss 10f
XFF13 vss q_13 vss vss vdd vdd flop_13 sky130_fd_sc_hd__dfxtp_1

XIDLE14 rbl_14 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE14 rbl_14 vss 9f
XTGN14 level sample rbl_14 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP14 level sample_n rbl_14 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X14 rbl_14 vref vdd se q_14 vdd vss sense_amp
CQ14 q_14 vss 10f
XFF14 vss q_14 vss vss vdd vdd flop_14 sky130_fd_sc_hd__dfxtp_1

XIDLE15 rbl_15 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE15 rbl_15 vss 9f
XTGN15 level sample rbl_15 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP15 level sample_n rbl_15 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X15 rbl_15 vref vdd se q_15 vdd vss sense_amp
CQ15 q_15 vss 10f
XFF15 vss q_15 vss vss vdd vdd flop_15 sky130_fd_sc_hd__dfxtp_1

XIDLE16 rbl_16 vss vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
CWIRE16 rbl_16 vss 9f
XTGN16 level sample rbl_16 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP16 level sample_n rbl_16 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X16 rbl_16 vref vdd se q_16 vdd vss sense_amp
CQ16 q_16 vss 10f
XFF16 vss q_16 vss vss vdd vdd flop_16 sky130_fd_sc_hd__dfxtp_1

* Precharge leakage, RBL held low with the precharge off
VLEAK rbl_leak 0 0
XLEAK rbl_leak vdd vdd vss q_leak vdd vss sense_amp

.control
set num_threads=1
save v(se) v(pre_n) v(vref) v(rbl) v(q) v(rbl_2) v(q_2) v(rbl_3) v(q_3) v(rbl_4) v(q_4) v(rbl_5) v(q_5) v(rbl_6) v(q_6) v(rbl_7) v(q_7) v(rbl_8) v(q_8) v(rbl_9) v(q_9) v(rbl_10) v(q_10) v(rbl_11) v(q_11) v(rbl_12) v(q_12) v(rbl_13) v(q_13) v(rbl_14) v(q_14) v(rbl_15) v(q_15) v(rbl_16) v(q_16) i(vleak)
tran 10p 120n 0 25p
set failed = 0

let half = supply/2
let early = supply/10
let settled = supply-0.02
let cycles = 40
let first_sweep = 4

* SE edges, at 10 % of the swing
let edges = vector(cycles)
let k = 0
while k lt cycles
  let n = k + 1
  let edge = -1
  meas tran edge when v(se)=$&early rise=$&n
  if edge le 0
    set failed = 1
  end
  let edges[k] = edge
  let k = k + 1
end

* Reads of the timed column and the margin cycles of the swept ones
let expected = vector(first_sweep)*0
let expected[0] = 1
let expected[2] = 1
let read_errors = 0
let k = 0
while k lt first_sweep
  let t_late = edges[k] + 0.8n
  let q_k = -1
  meas tran q_k find v(q) at=$&t_late
  if (q_k gt half) ne expected[k]
    let read_errors = read_errors + 1
  end
  foreach col 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let q_k = -1
    meas tran q_k find v(q_$col) at=$&t_late
    if (q_k gt half) ne expected[k]
      let read_errors = read_errors + 1
    end
  end
  let k = k + 1
end
if read_errors gt 0
  set failed = 1
end

* SE to Q, timed column (full swing) and first swept column (120 mV)
let delay0 = -1
let delay1 = -1
let margin0 = -1
let margin1 = -1
meas tran delay0 trig v(se) val=$&half rise=2 targ v(q) val=$&half fall=1 td=3n
meas tran delay1 trig v(se) val=$&half rise=3 targ v(q) val=$&half rise=1 td=6n
meas tran margin1 trig v(se) val=$&half rise=3 targ v(q_2) val=$&half rise=1 td=6n
meas tran margin0 trig v(se) val=$&half rise=4 targ v(q_2) val=$&half fall=1 td=9n
if delay0 le 0 or delay1 le 0 or margin0 le 0 or margin1 le 0
  set failed = 1
end
let t_read0_ns = max(delay0, margin0)*1e9
let t_read1_ns = max(delay1, margin1)*1e9

* Precharge from the read 0 of cycle 1
let recovery = -1
let rbl_low = -1
meas tran recovery trig v(pre_n) val=$&half fall=2 targ v(rbl) val=$&settled rise=1 td=4n
meas tran rbl_low find v(rbl) when v(pre_n)=$&half fall=2
if recovery le 0
  set failed = 1
end
let t_precharge_ns = recovery*1e9
let rbl_start_v = rbl_low

* RBL at the read 1 of cycle 2: precharge release, difference at SE, kickback
let t_edge = edges[2]
let t_release = t_edge - 0.7n
let t_stop = t_edge + 0.85n
let rbl_peak = -1
let rbl_edge = -1
let rbl_min = -1
meas tran rbl_peak max v(rbl) from=$&t_release to=$&t_edge
meas tran rbl_edge find v(rbl) at=$&t_edge
meas tran rbl_min min v(rbl) from=$&t_edge to=$&t_stop
if rbl_peak lt 0 or rbl_edge lt 0 or rbl_min lt 0
  set failed = 1
end
let vref_edge = -1
meas tran vref_edge find v(vref) at=$&t_edge
let rbl_release_mv = (rbl_peak - supply)*1e3
let dv_read1_mv = (rbl_edge - vref_edge)*1e3
let kick_rbl_mv = (rbl_edge - rbl_min)*1e3

* VREF kickback, largest excursion while SE is high in any cycle
let kick_vref = 0
let k = 0
while k lt cycles
  let t_start = edges[k]
  let t_stop = t_start + 0.85n
  let v_start = -1
  let v_low = -1
  let v_high = -1
  meas tran v_start find v(vref) at=$&t_start
  meas tran v_low min v(vref) from=$&t_start to=$&t_stop
  meas tran v_high max v(vref) from=$&t_start to=$&t_stop
  if v_start lt 0 or v_low lt 0 or v_high lt 0
    set failed = 1
  end
  let swing = max(v_start - v_low, v_high - v_start)
  if swing gt kick_vref
    let kick_vref = swing
  end
  let k = k + 1
end
let kick_vref_mv = kick_vref*1e3

* Input sweep, each swept column's decision against RBL - VREF at SE
let sweep_cycles = cycles - first_sweep
let offsets = vector(15)*0
let tested = vector(15*sweep_cycles)
let worst_wrong = 0
let bad_columns = 0
let read1_threshold = -1
let column = 0
foreach col 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let dv_col = vector(sweep_cycles)
  let q_col = vector(sweep_cycles)
  let difference = v(rbl_$col) - v(vref)
  let k = 0
  while k lt sweep_cycles
    let t_edge = edges[k + first_sweep]
    let t_late = t_edge + 0.8n
    let dv_k = -9
    let q_k = -9
    meas tran dv_k find difference at=$&t_edge
    meas tran q_k find v(q_$col) at=$&t_late
    if dv_k le -9 or q_k le -9
      set failed = 1
    end
    let dv_col[k] = dv_k
    let q_col[k] = q_k
    let tested[column*sweep_cycles + k] = abs(dv_k)
    let right = (dv_k gt 0 and q_k gt half) or (dv_k lt 0 and q_k lt half)
    if right = 0 and abs(dv_k) gt worst_wrong
      let worst_wrong = abs(dv_k)
    end
    let k = k + 1
  end
  let flips = 0
  let crossing = 0
  let k = 1
  while k lt sweep_cycles
    if (q_col[k] gt half) ne (q_col[k - 1] gt half)
      let flips = flips + 1
      let crossing = k
    end
    let k = k + 1
  end
  if flips ne 1 or q_col[0] gt half
    let bad_columns = bad_columns + 1
  else
    let offsets[column] = (dv_col[crossing] + dv_col[crossing - 1])/2
    if dv_col[crossing] gt read1_threshold
      let read1_threshold = dv_col[crossing]
    end
  end
  let column = column + 1
end
if bad_columns gt 0
  set failed = 1
end
let offset_mv = mean(offsets)*1e3
let offset_sigma_mv = sqrt(mean((offsets - mean(offsets))^2))*1e3
let offset_max_mv = vecmax(offsets)*1e3
let offset_min_mv = vecmin(offsets)*1e3

* smallest difference at and above which every swept decision was right
let dv_min = 1
let k = 0
while k lt length(tested)
  if tested[k] gt worst_wrong and tested[k] lt dv_min
    let dv_min = tested[k]
  end
  let k = k + 1
end
let dv_min_mv = dv_min*1e3

* Precharge leakage
let leak = 0
let t_end = cycles*3n
let t_quiet = t_end - 2n
meas tran leak avg i(vleak) from=$&t_quiet to=$&t_end
let i_precharge_leak_na = leak*1e9

let read1_threshold_mv = read1_threshold*1e3
echo "kick_mv = $&kick_vref_mv"
echo "read1_threshold_mv = $&read1_threshold_mv"
echo "kick_rbl_mv = $&kick_rbl_mv"
echo "offset_mv = $&offset_mv"
echo "read_errors = $&read_errors"
echo "t_read0_ns = $&t_read0_ns"
echo "t_read1_ns = $&t_read1_ns"
echo "t_precharge_ns = $&t_precharge_ns"
echo "precharge_leak_na = $&i_precharge_leak_na"
if $failed = 1
  echo "a measurement failed"
  quit 1
end
quit 0
.endc
.end
