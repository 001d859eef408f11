# Control logic netlists, run from the repository root. flow/flow.mk routes the Yosys netlist and
# types the routed one out as $(LOGIC_SPICE) for the transistor benches.

LOGIC_BUILD := build/logic
LOGIC_NETLIST := $(LOGIC_BUILD)/smidge8t_ctrl.v
LOGIC_SPICE := $(LOGIC_BUILD)/smidge8t_ctrl.spice

.PHONY: logic

logic: $(LOGIC_NETLIST) $(LOGIC_SPICE)

# Yosys's abc pass hangs with a long TMPDIR, so we point it at /tmp.
$(LOGIC_NETLIST): rtl/smidge8t_ctrl.sv syn/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c syn/synth.tcl
