# logic lint, synthesis check, the real-number model and the logic bench
LOGIC_SOURCES := $(sort $(wildcard logic/*.sv))
MODEL_SOURCES := model/rxm_pkg.sv $(filter-out model/rxm_pkg.sv,$(sort $(wildcard model/*.sv)))
MODEL_BUILD := $(BUILD)/model

.PHONY: logic-lint logic-synth model-build logic-bench logic-reset training-plot ramp-plot

# the model bench runs build/model/rx_model_sim, so a plain build makes it too
all: model-build

logic-lint:
	verilator --lint-only -Wall --top-module rx_logic $(LOGIC_SOURCES)

# a check that yosys reads and maps the logic; the kit's flow is a separate step
logic-synth:
	mkdir -p $(BUILD)/logic
	yosys -p "read_slang $(LOGIC_SOURCES) --top rx_logic; synth -top rx_logic; stat" > $(BUILD)/logic/synth.log
	grep -E "^ +[0-9]+ cells$$" $(BUILD)/logic/synth.log | tail -1

model-build: $(MODEL_BUILD)/rx_model_sim

$(MODEL_BUILD)/rx_model_sim: $(LOGIC_SOURCES) $(MODEL_SOURCES) model/rx_model_main.cpp model/rxm_margin.h
	mkdir -p $(BUILD)
	verilator --cc --exe --build -j 2 -O3 --x-assign fast --x-initial fast -Wno-fatal \
		--top-module rx_model -Mdir $(MODEL_BUILD) -o rx_model_sim \
		-CFLAGS -O2 $(MODEL_SOURCES) $(LOGIC_SOURCES) model/rx_model_main.cpp > $(MODEL_BUILD).log 2>&1 \
		|| (tail -40 $(MODEL_BUILD).log; exit 1)

logic-bench: model-build
	$(PYTHON) bench/logic.py --dir $(BUILD)/logic/bench

logic-reset:
	$(PYTHON) bench/logic.py --reset-only --dir $(BUILD)/logic/reset

# the committed figure in doc/plots
training-plot: model-build
	$(PYTHON) bench/logic_plot.py --model $(MODEL_BUILD)/rx_model_sim --dir $(BUILD)/logic/trace --out doc/plots/training_trace.png

# RAMP_PARAMS: the parameter file that a model or lane bench wrote into its run folder
RAMP_PARAMS ?= tests/cases/logic_params_tt.txt
ramp-plot: model-build
	$(PYTHON) bench/logic_plot.py --ramp --model $(MODEL_BUILD)/rx_model_sim --params $(RAMP_PARAMS) \
		--dir $(BUILD)/logic/ramp --out doc/plots/ramp_margin.png
