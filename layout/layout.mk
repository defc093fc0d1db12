PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_CELLS := ptat_core res_array ptat_mirror ptat_rotate ctat_cell current_switch integrator strongarm
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_PLOT := doc/plots/layout.png

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

layout-plot: $(LAYOUT_PLOT)

# magic falls back to its prompt after a tcl error, so the old gds goes first
# and the log is shown when no new one appears
build/gds/%.gds: layout/draw_%.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(@D)/$*.log 2>&1 \
		|| { tail -n 20 $(@D)/$*.log; exit 1; }
	@test -f $@ || { tail -n 20 $(@D)/$*.log; exit 1; }
	@grep "^$*:" $(@D)/$*.log

$(LAYOUT_PLOT): $(LAYOUT_GDS) tools/plot_layout.py
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(LAYOUT_GDS) --out $@
