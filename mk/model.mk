# Long records of the real-number model

MODEL_BUILD := build/model
MODEL_SOURCES := rtl/coeta_sequencer.sv model/coeta_model.sv model/coeta_model_tb.sv
MODEL_BENCH_OUT := $(MODEL_BUILD)/bench_tt
# Give MODEL_PARAMS=PATH to use a parameter file from a model bench run; without it the
# model bench runs at tt first (about 8 minutes) and its parameter file is used.
MODEL_PARAMS ?= $(MODEL_BENCH_OUT)/spec/model/tt/coeta_params.txt

.PHONY: model-records model-params model-transfer model-temperature model-cycles

model-records: model-transfer model-temperature model-cycles

$(MODEL_BUILD)/coeta_model_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -s coeta_model_tb -o $@ $(MODEL_SOURCES)

# Block simulations at tt through the model bench
$(MODEL_BENCH_OUT)/spec/model/tt/coeta_params.txt: | tools rtl layout pex
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_BENCH_OUT)

model-params: $(MODEL_PARAMS)
	@test -f $(MODEL_PARAMS) || { echo "model-params: no parameter file $(MODEL_PARAMS)"; exit 1; }
	@echo "model-params: using $(MODEL_PARAMS)"

# 512-code trim transfer at 27 C, each step scaled to a part trimmed at its code
model-transfer: model-params $(MODEL_BUILD)/coeta_model_tb.vvp setup
	vvp -n $(MODEL_BUILD)/coeta_model_tb.vvp +coeta_params=$(MODEL_PARAMS) +mode=transfer > $(MODEL_BUILD)/transfer.txt
	$(PYTHON) -m measure.model transfer $(MODEL_BUILD)/transfer.txt > $(MODEL_BUILD)/transfer_figures.txt 2>&1 \
	  || { cat $(MODEL_BUILD)/transfer_figures.txt; exit 1; }
	cat $(MODEL_BUILD)/transfer_figures.txt

# OUT over 0 C to 70 C at mid-code
model-temperature: model-params $(MODEL_BUILD)/coeta_model_tb.vvp setup
	vvp -n $(MODEL_BUILD)/coeta_model_tb.vvp +coeta_params=$(MODEL_PARAMS) +mode=temperature +step=1 > $(MODEL_BUILD)/temperature.txt
	$(PYTHON) -m measure.model temperature $(MODEL_BUILD)/temperature.txt > $(MODEL_BUILD)/temperature_figures.txt 2>&1 \
	  || { cat $(MODEL_BUILD)/temperature_figures.txt; exit 1; }
	cat $(MODEL_BUILD)/temperature_figures.txt

# A thousand power-down and wake cycles at 27 C
model-cycles: model-params $(MODEL_BUILD)/coeta_model_tb.vvp setup
	vvp -n $(MODEL_BUILD)/coeta_model_tb.vvp +coeta_params=$(MODEL_PARAMS) +mode=cycles +count=1000 > $(MODEL_BUILD)/cycles.txt
	$(PYTHON) -m measure.model cycles $(MODEL_BUILD)/cycles.txt > $(MODEL_BUILD)/cycles_figures.txt 2>&1 \
	  || { cat $(MODEL_BUILD)/cycles_figures.txt; exit 1; }
	cat $(MODEL_BUILD)/cycles_figures.txt
