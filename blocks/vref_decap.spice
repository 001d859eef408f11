* Sense reference decoupling, the kit's MIM capacitor
.subckt vref_decap VREF VSS
* four 21 um squares, about 3.4 pF at tt and 3.1 pF of MIM alone at ff: sixteen StrongARM kicks stay under 30 mV
XC0 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XC3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=21 L=21
.ends vref_decap
