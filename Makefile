SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/fervane.toml

.PHONY: all venv gmid netlists conversion stretch-corners signoff plots test clean
.DELETE_ON_ERROR:

all: netlists cosim gates model gmid layout

# python packages in a project environment, so a bare machine needs only python3
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

GMID_TABLES := build/gmid/nfet_01v8_tt_27c.csv
GMID_PLOTS := doc/plots/gmid_temperature.png

include rtl/logic.mk
include layout/layout.mk
include model/model.mk
include crossings/crossings.mk

netlists: cells/afe_io.spice

cells/afe_io.spice: cells/afe_io.py | $(VENV)/installed
	$(PYTHON) cells/afe_io.py

gmid: $(GMID_TABLES) $(GMID_PLOTS)

$(GMID_TABLES): tools/gmid.py | $(VENV)/installed
	$(PYTHON) tools/gmid.py sweep --out build/gmid

$(GMID_PLOTS): $(GMID_TABLES)
	$(PYTHON) tools/gmid.py plot --tables build/gmid --out doc/plots

conversion: all
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# the gate-level stretch of the conversion at slow and fast too, which CI runs at tt only
stretch-corners: all
	FERVANE_STRETCH=all $(SIGNOFF) sim $(CONFIG) conversion --corner tt,slow,fast --out build/stretch_corners

signoff: all
	$(SIGNOFF) run $(CONFIG)

# datasheet curves from the run folders of the last whole signoff run
plots: | $(VENV)/installed
	$(PYTHON) tools/plot_datasheet.py --runs build/signoff/fervane/spec --out doc/plots

# the README's results table and the datasheet's electrical and length tables from the last whole signoff run,
# with the bracketed figures of `make stretch-corners` when STRETCH_RUN=build/stretch_corners is given
.PHONY: tables
tables: | $(VENV)/installed
	$(PYTHON) tools/write_tables.py --run build/signoff/fervane $(if $(STRETCH_RUN),--stretch $(STRETCH_RUN))

test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build
