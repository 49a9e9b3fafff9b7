# the lane bench by hand, outside signoff; run folder and eye plot in build/lane/CORNER
LANE_BUILD := $(BUILD)/lane

.PHONY: lane-bench eye-plot

lane-bench: all
	$(PYTHON) bench/lane.py lane --corner $(CORNER) --dir $(LANE_BUILD)/$(CORNER)

# the committed figures in doc/plots, from `make lane-bench CORNER=...` at tt, slow and fast
eye-plot:
	for corner in tt slow fast; do cp $(LANE_BUILD)/$$corner/eye.png doc/plots/eye_$$corner.png || exit 1; done
