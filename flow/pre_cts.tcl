# The registers, the request and wake latches and the timer take their clock from the hand-placed clock root
# of rtl/smidge8t_ctrl.sv, which CTS must not replace with a tree of its own: the timer would not
# see the tree's insertion delay. Skipping the root net skips every net below it.
set_cts_config -skip_nets {CLK}
