MODEL_DIR := build/model
MODEL_RTL := model/fervane_model_top.sv model/fervane_afe_model.sv rtl/fervane_ctrl.sv
MODEL_VVP := $(MODEL_DIR)/fervane_model.vvp

.PHONY: model test-model

model: $(MODEL_VVP)

$(MODEL_DIR)/fervane_model.vvp: $(MODEL_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s fervane_model_top -o $@ $(MODEL_RTL)

test-model: | $(VENV)/installed
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_trim.py
