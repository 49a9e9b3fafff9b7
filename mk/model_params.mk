# the model bench by hand, outside signoff; run folder build/model_params/CORNER
.PHONY: model-bench

# the model and lane benches run the model executable, so every build makes it
all: model-build

model-bench: all
	$(PYTHON) bench/lane.py model --corner $(CORNER) --dir $(BUILD)/model_params/$(CORNER)
