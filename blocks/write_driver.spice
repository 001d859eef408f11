* Write driver with write-bitline precharge
.subckt write_driver WBL WBLB WPRE_N WEN DIN VDD VSS
* precharge
XPREL WBL WPRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 29 uA restores WBL in 1 ns at ss
XPRER WBLB WPRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as WBL

* data polarity
XDINVN DINB DIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two pull-down gates
XDINVP DINB DIN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.21 L=0.15 nf=1 ad=0.3509 as=0.3509 pd=3 ps=3 $ twice the NMOS's pfet_01v8 drive, hvt because DIN holds one device off in sleep

* pull-downs, data device at the bitline so WEN switches a quiet node
XDL WBL DINB PULLL VSS sky130_fd_pr__nfet_01v8 W=0.79 L=0.15 nf=1 ad=0.2291 as=0.2291 pd=2.16 ps=2.16 $ holds WBL under 160 mV against the cell's 52 uA at fs
XEL PULLL WEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.79 L=0.15 nf=1 ad=0.2291 as=0.2291 pd=2.16 ps=2.16 $ in series with XDL
XDR WBLB DIN PULLR VSS sky130_fd_pr__nfet_01v8 W=0.79 L=0.15 nf=1 ad=0.2291 as=0.2291 pd=2.16 ps=2.16 $ same as XDL
XER PULLR WEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.79 L=0.15 nf=1 ad=0.2291 as=0.2291 pd=2.16 ps=2.16 $ in series with XDR

* data pull-ups, the high side is driven while the flipping cell pulls on it
XUL WBL DINB VDD VDD sky130_fd_pr__pfet_01v8 W=4.09 L=0.15 nf=1 ad=1.1861 as=1.1861 pd=8.76 ps=8.76 $ 133 uA of the flipping cell within 100 mV at ff
XUR WBLB DIN VDD VDD sky130_fd_pr__pfet_01v8 W=4.09 L=0.15 nf=1 ad=1.1861 as=1.1861 pd=8.76 ps=8.76 $ same as XUL
.ends write_driver
