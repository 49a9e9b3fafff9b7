# slicer offset bench, by hand: the sign-off configuration plus the offset bench, in build/offset
OFFSET_SAMPLES ?= 1
OFFSET_CONFIG := $(BUILD)/offset/offset.toml

.PHONY: offset offset-deck offset-r8 offset-config

# regenerate the committed deck from its generator
offset-deck:
	$(PYTHON) bench/offset_deck.py

# The bench is not in signoff/lane.toml yet, because a run takes minutes and the rows
# are not met; this configuration adds it to a copy for runs by hand.
offset-config:
	mkdir -p $(BUILD)/offset
	cp signoff/lane.toml $(OFFSET_CONFIG)
	printf '\n[[bench]]\nname = "offset"\ndeck = "bench/offset.sp"\npost = "python3 bench/offset_measure.py"\nminutes = 10\n' >> $(OFFSET_CONFIG)

# mismatch samples at one corner, one run at a time
offset: offset-config
	signoff sim $(OFFSET_CONFIG) offset --corner $(CORNER) --samples $(OFFSET_SAMPLES) -j 1 --out $(BUILD)/offset/sim

# review R8: trim at -40 C, hold the codes, read the residual at 105 C (tt process)
offset-r8: offset-config
	$(PYTHON) bench/offset_r8.py --samples $(OFFSET_SAMPLES) --dir $(BUILD)/offset/r8
