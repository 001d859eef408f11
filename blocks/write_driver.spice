* Write driver with write-bitline precharge
.subckt write_driver WBL WBLB WPRE_N WEN DIN VDD VSS
* precharge
XPREL WBL WPRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores a full WBL swing within half a cycle at ss
XPRER WBLB WPRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as WBL

* data polarity
XDINVN DINB DIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two pull-down gates only
XDINVP DINB DIN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a centred trip point

* pull-downs, data device at the bitline so WEN switches a quiet node
XDL WBL DINB PULLL VSS sky130_fd_pr__nfet_01v8 W=1.07 L=0.15 nf=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 $ writes 0 through the pass gate at fs
XEL PULLL WEN VSS VSS sky130_fd_pr__nfet_01v8 W=1.07 L=0.15 nf=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 $ in series with XDL, same width
XDR WBLB DIN PULLR VSS sky130_fd_pr__nfet_01v8 W=1.07 L=0.15 nf=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 $ writes 1 through the pass gate at fs
XER PULLR WEN VSS VSS sky130_fd_pr__nfet_01v8 W=1.07 L=0.15 nf=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 $ in series with XDR, same width

* data pull-ups, the high side is driven while the flipping cell pulls on it
XUL WBL DINB VDD VDD sky130_fd_pr__pfet_01v8 W=5.53 L=0.15 nf=1 ad=1.6037 as=1.6037 pd=11.64 ps=11.64 $ holds WBL near VDD against the cell
XUR WBLB DIN VDD VDD sky130_fd_pr__pfet_01v8 W=5.53 L=0.15 nf=1 ad=1.6037 as=1.6037 pd=11.64 ps=11.64 $ same as XUL
.ends write_driver
