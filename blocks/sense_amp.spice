* Column sense amplifier, StrongARM latch with NAND SR latch
.subckt sense_amp RBL VREF PRE_N SE Q VDD VSS

* RBL precharge
XMPRE RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.54 L=0.15 nf=1 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ RBL of 16.5 fF to VDD less 20 mV in 1 ns at ss

* StrongARM latch
XMTAIL tail SE VSS VSS sky130_fd_pr__nfet_01v8 W=0.79 L=0.15 nf=1 ad=0.2291 as=0.2291 pd=2.16 ps=2.16 $ widest in 3 fF of SE, 79 uA a side at ss
XMIN_RBL drain_rbl RBL tail VSS sky130_fd_pr__nfet_01v8 W=1.19 L=0.42 nf=1 ad=0.3451 as=0.3451 pd=2.96 ps=2.96 $ 10.0 mV pair offset, gm/ID 4.0 and fT 14.3 GHz at ss
XMIN_REF drain_ref VREF tail VSS sky130_fd_pr__nfet_01v8 W=1.19 L=0.42 nf=1 ad=0.3451 as=0.3451 pd=2.96 ps=2.96 $ matches XMIN_RBL
XMCN_RBL out_rbl out_ref drain_rbl VSS sky130_fd_pr__nfet_01v8 W=0.94 L=0.25 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ 18.5 mV, under 10 mV at the input after a gain of 1.86
XMCN_REF out_ref out_rbl drain_ref VSS sky130_fd_pr__nfet_01v8 W=0.94 L=0.25 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ matches XMCN_RBL
XMCP_RBL out_rbl out_ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the losing output only
XMCP_REF out_ref out_rbl VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMCP_RBL
XMRO_RBL out_rbl SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets the output in 0.21 ns at ss
XMRO_REF out_ref SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMRO_RBL
XMRD_RBL drain_rbl SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRO_RBL, on a smaller node
XMRD_REF drain_ref SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMRD_RBL

* NAND SR latch
XMSP_OUT data out_rbl VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND at a fan-out of 4
XMSP_FB data data_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMSP_OUT
XMSN_FB data data_n set_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of two
XMSN_OUT set_stack out_rbl VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMSN_FB
XMRP_OUT data_n out_ref VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the set NAND
XMRP_FB data_n data VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the set NAND
XMRN_FB data_n data reset_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the set NAND
XMRN_OUT reset_stack out_ref VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the set NAND

* Output buffer
XMBP Q data_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.62 L=0.15 nf=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82 $ twice the NMOS
XMBN Q data_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.81 L=0.15 nf=1 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ flop D pin and 10 fF, SE to Q 0.60 ns estimated at ss_hot

.ends sense_amp
