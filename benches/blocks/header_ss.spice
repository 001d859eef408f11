* ss corner, 1.62 V, -40 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.62
.temp -40
