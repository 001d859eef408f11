* Column sense amplifier, StrongARM latch with NAND SR latch
.subckt sense_amp RBL VREF PRE_N SE Q VDD VSS

* RBL precharge
XMPRE RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.54 L=0.15 nf=1 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ restores RBL from 0 V in 1 ns at ss, no wider so its release kick stays small

* StrongARM latch
XMTAIL tail SE VSS VSS sky130_fd_pr__nfet_01v8 W=0.79 L=0.15 nf=1 ad=0.2291 as=0.2291 pd=2.16 ps=2.16 $ widest that keeps SE within the timer's 3 fF per sense amplifier
XMIN_RBL drain_rbl RBL tail VSS sky130_fd_pr__nfet_01v8 W=1.19 L=0.42 nf=1 ad=0.3451 as=0.3451 pd=2.96 ps=2.96 $ smallest gate area for a 10 mV pair offset by the kit's Pelgrom figure
XMIN_REF drain_ref VREF tail VSS sky130_fd_pr__nfet_01v8 W=1.19 L=0.42 nf=1 ad=0.3451 as=0.3451 pd=2.96 ps=2.96 $ matches XMIN_RBL
XMCN_RBL out_rbl out_ref drain_rbl VSS sky130_fd_pr__nfet_01v8 W=0.94 L=0.25 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ offset over the integration gain no larger than the input pair's
XMCN_REF out_ref out_rbl drain_ref VSS sky130_fd_pr__nfet_01v8 W=0.94 L=0.25 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ matches XMCN_RBL
XMCP_RBL out_rbl out_ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only restores the losing output, wider would load both
XMCP_REF out_ref out_rbl VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMCP_RBL
XMRO_RBL out_rbl SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest, still resets its node well within SE low
XMRO_REF out_ref SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMRO_RBL
XMRD_RBL drain_rbl SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest, still resets its node well within SE low
XMRD_REF drain_ref SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMRD_RBL

* NAND SR latch
XMSP_OUT data out_rbl VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate-delay table NAND2 at a fan-out of four into the buffer
XMSP_FB data data_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMSP_OUT
XMSN_FB data data_n set_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of two, same width as the PMOS as in the table's NAND2
XMSN_OUT set_stack out_rbl VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMSN_FB
XMRP_OUT data_n out_ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the set NAND, so both outputs see one load
XMRP_FB data_n data VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the set NAND
XMRN_FB data_n data reset_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the set NAND
XMRN_OUT reset_stack out_ref VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the set NAND

* Output buffer
XMBP Q data_n VDD VDD sky130_fd_pr__pfet_01v8 W=1.62 L=0.15 nf=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82 $ twice the NMOS, as in the table's inverter
XMBN Q data_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.81 L=0.15 nf=1 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ flop D pin and 10 fF at a fan-out of four

.ends sense_amp
