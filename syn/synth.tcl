# Synthesis of smidge8t_ctrl onto sky130_fd_sc_hd at tt

if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set"
}

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir $root/build/logic

if {![file exists $liberty]} {
  error "missing Liberty file $liberty"
}
file mkdir $out_dir

# Probe cells carry metal on every layer and lpflow cells need extra supplies, so we keep both out
# of the mapping as the stock sky130hd platform does.
set dont_use {}
foreach pattern {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow*} {
  lappend dont_use -dont_use $pattern
}

# Read
yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/smidge8t_ctrl.sv
yosys hierarchy -check -top smidge8t_ctrl

# Generic synthesis
yosys synth -top smidge8t_ctrl -flatten
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

# Technology mapping
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Checks
yosys check -assert
yosys select -assert-none t:\$*
yosys select -assert-count 2 t:sky130_fd_sc_hd__dlclkp_1
yosys select -assert-count 3 t:sky130_fd_sc_hd__dlrtn_1
yosys select -assert-count 1 t:sky130_fd_sc_hd__dlrtp_1
yosys select -assert-none t:sky130_fd_sc_hd__dl* t:sky130_fd_sc_hd__dlclkp_1 t:sky130_fd_sc_hd__dlrtn_1 %u t:sky130_fd_sc_hd__dlrtp_1 %u %d
yosys select -assert-count 1 t:sky130_fd_sc_hd__clkbuf_16
yosys select -assert-count 20 t:sky130_fd_sc_hd__dfrtp_1
yosys select -assert-none t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__dfxtp_1 t:sky130_fd_sc_hd__dfrtp_1 %u %d
yosys select -assert-none t:sky130_fd_sc_hd__sdf* t:sky130_fd_sc_hd__edf*

# Write
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out_dir/smidge8t_ctrl.v
