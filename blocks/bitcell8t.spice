* 8T bitcell: 6T write core and a two-device read port
.subckt bitcell_half OUT IN BL WWL VDD VVSS VSS
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakest legal pull-up, hvt leaks 153x less at ff
XPD OUT IN VVSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ hold only, no read current flows here
XPG BL WWL OUT VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ 2x the pull-up's 52 uA at fs
.ends bitcell_half

.subckt bitcell8t WWL RWL WBL WBLB RBL VDD VVSS VSS
XLEFT Q QB WBL WWL VDD VVSS VSS bitcell_half
XRIGHT QB Q WBLB WWL VDD VVSS VSS bitcell_half

* read port
XRA RBL RWL STACK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 15.5 uA into 18.5 fF of RBL at ss
XRD STACK QB VVSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as RA, one stack
.ends bitcell8t
