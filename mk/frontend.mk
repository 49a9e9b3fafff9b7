# front end: pads, termination and the two CTLE stages
FRONTEND := $(CURDIR)/$(BUILD)/frontend

.PHONY: ctle-ac ctle-zeros ctle-op input-rl input-fault summer-range frontend-levels mute

# 8 x 8 code table for the budget, one ngspice run
ctle-ac:
	$(PYTHON) bench/ctle_ac.py --corner $(CORNER) --build $(FRONTEND)

# zero and pole of each stage at every code, fitted to the ctle-ac tables of these corners
CTLE_CORNERS ?= tt slow fast
ctle-zeros:
	$(PYTHON) bench/ctle_fit.py $(CTLE_CORNERS) --build $(FRONTEND)

# Vce and tail nodes at the corners and the crossed headroom cases
ctle-op:
	$(PYTHON) bench/ctle_op.py --build $(FRONTEND)

# return loss bench by hand, as the sign-off run does it
input-rl:
	$(PYTHON) bench/kit.py bench/input.sp --corner $(CORNER) --dir $(FRONTEND)/input_$(CORNER)

# planted pad-capacitance fault on a copy of the project; return loss must drop under 8 dB
input-fault:
	rm -rf $(FRONTEND)/fault
	mkdir -p $(FRONTEND)/fault/project
	cp -r circuits bench signoff $(FRONTEND)/fault/project/
	cd $(FRONTEND)/fault/project && patch -p1 < $(CURDIR)/tests/faults/input_pad_cap_tenfold.patch
	cd $(FRONTEND)/fault/project && $(PYTHON) bench/kit.py bench/input.sp --corner $(CORNER) \
		--dir $(FRONTEND)/fault/run_$(CORNER) | grep return_loss_db

# summer's 10% compression level at one corner (dfe_core schematic, DC sweep)
summer-range:
	$(PYTHON) budget/summer_range.py --corner $(CORNER) --build $(FRONTEND)

# largest summer input level at the chosen codes against that level, every corner
frontend-levels:
	for corner in tt slow fast; do \
		$(MAKE) --no-print-directory ctle-ac summer-range budget CORNER=$$corner || exit 1; \
	done
	$(PYTHON) budget/summer_range.py --table tt slow fast --build $(FRONTEND) --budget $(CURDIR)/$(BUILD)/budget

# what mute leaves of the summer input difference with PRBS7 on the line (plain deck)
mute:
	$(PYTHON) bench/kit.py bench/mute.sp --corner $(CORNER) --dir $(FRONTEND)/mute_$(CORNER) \
		--include channel/channel.sp | grep -E "^(mute_residual_mv|pad_swing_mv|summer_cm_mute_v|cpu_seconds)"
