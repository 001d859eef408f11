* NMOS sleep footer and diode clamp on the array's virtual ground
.subckt sleep_footer FOOTER_ON VVSS VDD VSS
* tapered driver, two stages keep FOOTER_ON's polarity
XD1N GATEB FOOTER_ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first stage, light load on the logic
XD1P GATEB FOOTER_ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, on in sleep
XD2N GATE GATEB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of 4 into the footer gate
XD2P GATE GATEB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.72 L=0.15 nf=2 ad=1.6588 as=1.6588 pd=12.6 ps=12.6 $ twice the NMOS, 1.43x for the pfet_01v8 drive, off in sleep

* footer and clamp
XFOOT VVSS GATE VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 50 mV with every bitline reading at ss
XCLAMP VVSS VVSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakest clamp in the tables, VVSS in sleep (V): tt 0.19, ss 0.03, ff 0.41, sf 0.32, fs 0.48, ss_hot 0.16
.ends sleep_footer
