# DFE core, latches and error latch: block benches (run folder build/dfe)
DFE_BUILD := $(BUILD)/dfe
# Newton finds no operating point for the decks that hold the idac cells, so the core's
# decks start from a power-up at once
DFE_START ?= --power-up

.PHONY: dfe dfe-latch dfe-pulse dfe-h1loop dfe-errlevel dfe-gains headroom err-replay err-step err-point

dfe: dfe-latch dfe-pulse dfe-h1loop dfe-errlevel dfe-gains

dfe-latch:
	$(PYTHON) bench/dfe/latch.py --corner $(CORNER) --dir $(DFE_BUILD)

dfe-pulse:
	$(PYTHON) bench/dfe/pulse.py --corner $(CORNER) --dir $(DFE_BUILD) $(DFE_START)

# marginal decisions at 48% and 52% clock duty
dfe-h1loop:
	$(PYTHON) bench/dfe/h1loop.py --corner $(CORNER) --dir $(DFE_BUILD) $(DFE_START)

# h1 and dLev codes from the corner's own levels
dfe-errlevel:
	$(PYTHON) bench/dfe/errlevel.py --corner $(CORNER) --dir $(DFE_BUILD) $(DFE_START)

dfe-gains:
	$(PYTHON) bench/dfe/gains.py --corner $(CORNER) --dir $(DFE_BUILD) $(DFE_START)

# error latch preamplifier step, overshoot and the level before, about 20 CPU seconds
err-step:
	$(PYTHON) bench/dfe/errstep.py --corner $(CORNER) --dir $(DFE_BUILD)

# clocked decision point of the error latch, staircases up and down after a balanced
# preamble, about 5 CPU minutes at slow
err-point:
	$(PYTHON) bench/dfe/errpoint.py --corner $(CORNER) --dir $(DFE_BUILD)

# five supply, temperature and tap-code points; rewrites doc/headroom.md
headroom:
	$(PYTHON) bench/dfe/headroom.py --dir $(DFE_BUILD) --report doc/headroom.md $(DFE_START)

# the error latch alone on a lane run's recorded summer output and clock, about 15 CPU
# minutes; LANE_RUN is the lane bench's run folder
LANE_RUN ?= $(BUILD)/lane/$(CORNER)
err-replay:
	$(PYTHON) bench/dfe/errreplay.py --lane $(LANE_RUN) --corner $(CORNER) --dir $(DFE_BUILD)/err_replay_$(CORNER)
