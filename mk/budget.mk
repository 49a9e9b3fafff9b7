# channel model, its pulse check and the link budget
BUDGET := $(CURDIR)/$(BUILD)/budget

.PHONY: channel channel_check budget budget-plot

channel:
	$(PYTHON) channel/make_channel.py

# transient pulse of channel.sp against the inverse FFT of its own AC run
channel_check: channel
	$(PYTHON) budget/channel_check.py --dir $(BUDGET)/channel_check

# uses build/frontend/ctle_ac_$(CORNER).npz when it is there, the stand-in CTLE otherwise
budget: channel
	$(PYTHON) budget/budget.py --corner $(CORNER) --out $(BUDGET) --plot $(BUDGET)/channel_loss.png

# the committed figure in doc/plots
budget-plot: budget
	cp $(BUDGET)/channel_loss.png doc/plots/channel_loss.png
