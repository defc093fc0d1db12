CROSSINGS_CONFIG := crossings/fervane_crossings.toml
CROSSINGS_OUT := build/crossings

.PHONY: crossings

# signoff exits non-zero when a row misses, and the table records misses too, so its status is
# left to the table writer, which fails when the run left no figures or no verdict
crossings: all
	-$(SIGNOFF) run $(CROSSINGS_CONFIG) -j 3 --out $(CROSSINGS_OUT) > $(CROSSINGS_OUT).log 2>&1
	$(PYTHON) crossings/write_table.py --config $(CROSSINGS_CONFIG) --values $(CROSSINGS_OUT)/spec/values.csv --log $(CROSSINGS_OUT).log --out doc/crossings.rst
