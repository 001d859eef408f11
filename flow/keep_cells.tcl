# Hand-instantiated kit cells of rtl/smidge8t_ctrl.sv
# Global connection skips cells marked do not touch, so their supplies are tied here first.
add_global_connection -net VDD -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -pin_pattern {^(VGND|VNB)$} -ground
global_connect
set_dont_touch [get_cells {rd_clock_gate wr_clock_gate rden_driver wren_driver wen_driver pre_n_driver wpre_n_driver footer_on_driver ready_driver}]
