COSIM_DIR := build/cosim
COSIM_VVP := $(COSIM_DIR)/fervane_cosim.vvp
COSIM_SO := $(COSIM_DIR)/fervane_cosim.so
COSIM_RTL := rtl/fervane_cosim.sv rtl/fervane_ctrl.sv

.PHONY: cosim gates test-cosim

GATES := build/gates/fervane_ctrl.spice

cosim: $(COSIM_VVP) $(COSIM_SO)

gates: $(GATES)

# the product logic as the kit's standard cells, for the gate-level stretch of the conversion deck
$(GATES): rtl/gates.tcl rtl/fervane_ctrl.sv
	@mkdir -p $(@D)
	yosys -q -l $(@D)/yosys.log -c rtl/gates.tcl -- $@

$(COSIM_VVP): $(COSIM_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s fervane_cosim -o $@ $(COSIM_RTL)

# vlnggen names its library after the first argument ending in .v and
# ignores .sv, so the wrapper is copied under that name first
$(COSIM_SO): $(COSIM_RTL)
	@mkdir -p $(@D)
	rm -rf $(COSIM_DIR)/fervane_cosim_obj_dir $@
	cp rtl/fervane_cosim.sv $(COSIM_DIR)/fervane_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module fervane_cosim fervane_cosim.v ../../rtl/fervane_ctrl.sv > vlnggen.log 2>&1
	test -f $@ || { tail -n 20 $(COSIM_DIR)/vlnggen.log; exit 1; }

test-cosim: cosim | $(VENV)/installed
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_cosim.py
