PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_GDS := build/gds/ptat_core.gds
LAYOUT_PLOT := doc/plots/ptat_core_layout.png

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

layout-plot: $(LAYOUT_PLOT)

# magic falls back to its prompt after a tcl error, so the old gds goes first
# and the log is shown when no new one appears
$(LAYOUT_GDS): tools/draw_ptat_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) tools/draw_ptat_core.tcl < /dev/null > $(@D)/ptat_core.log 2>&1 \
		|| { tail -n 20 $(@D)/ptat_core.log; exit 1; }
	@test -f $@ || { tail -n 20 $(@D)/ptat_core.log; exit 1; }
	@grep "^ptat_core:" $(@D)/ptat_core.log

$(LAYOUT_PLOT): $(LAYOUT_GDS) tools/plot_layout.py
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(LAYOUT_GDS) $@
