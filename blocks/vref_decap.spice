* Sense reference decoupling, the kit's MIM capacitor
.subckt vref_decap VREF VSS
* four 20 um squares, about 3.2 pF: sixteen StrongARM kicks stay under 30 mV at ff
XC0 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends vref_decap
