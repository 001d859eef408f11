* 8T bitcell: 6T write core and a two-device read port
.subckt bitcell_half OUT IN BL WWL VDD VVSS VSS
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakest legal pull-up, the pass gate must overpower it
XPD OUT IN VVSS VSS sky130_fd_pr__nfet_01v8 W=0.69 L=0.15 nf=1 ad=0.2001 as=0.2001 pd=1.96 ps=1.96 $ no read current flows here, so hold alone sets it
XPG BL WWL OUT VSS sky130_fd_pr__nfet_01v8 W=0.69 L=0.15 nf=1 ad=0.2001 as=0.2001 pd=1.96 ps=1.96 $ write ratio against the pull-up at fs
.ends bitcell_half

.subckt bitcell8t WWL RWL WBL WBLB RBL VDD VVSS VSS
XLEFT Q QB WBL WWL VDD VVSS VSS bitcell_half
XRIGHT QB Q WBLB WWL VDD VVSS VSS bitcell_half

* read port
XRA RBL RWL STACK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ read current for the bitline swing at ss
XRD STACK QB VVSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same width as RA, one stack
.ends bitcell8t
