* NMOS sleep footer and diode clamp on the array's virtual ground
.subckt sleep_footer FOOTER_ON VVSS VDD VSS
* tapered driver, two stages keep FOOTER_ON's polarity
XD1N GATEB FOOTER_ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first stage, light load on the logic
XD1P GATEB FOOTER_ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XD2N GATE GATEB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of about 5 into the footer gate
XD2P GATE GATEB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ fast turn-on sets the wake time

* footer and clamp
XFOOT VVSS GATE VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ under 50 mV drop with every read bitline discharging
XCLAMP VVSS VVSS VSS VSS sky130_fd_pr__nfet_01v8 W=5.82 L=0.5 nf=1 ad=1.6878 as=1.6878 pd=12.22 ps=12.22 $ holds VDD - VVSS at 1.0 V or more at sf
.ends sleep_footer
