# the lane bench by hand, outside signoff; run folder and eye plot in build/lane/CORNER
LANE_BUILD := $(BUILD)/lane

.PHONY: lane-bench eye-plot

lane-bench: all
	$(PYTHON) bench/lane.py lane --corner $(CORNER) --dir $(LANE_BUILD)/$(CORNER)

# the committed figure in doc/plots, from `make lane-bench CORNER=tt`
eye-plot:
	cp $(LANE_BUILD)/tt/eye.png doc/plots/eye_tt.png
