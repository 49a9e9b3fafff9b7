# slicer offset bench: the deck comes from its generator; signoff runs it per sample
OFFSET_SAMPLES ?= 3
OFFSET_CONFIG := $(BUILD)/offset/offset.toml

.PHONY: offset offset-deck offset-r8 offset-config

# regenerate the committed deck from its generator
offset-deck:
	$(PYTHON) bench/offset_deck.py

# The bench stays out of signoff/lane.toml until its 90 runs fit CI (83 to 115 CPU s a
# run); this configuration adds it to a copy for runs by hand.
offset-config:
	mkdir -p $(BUILD)/offset
	cp signoff/lane.toml $(OFFSET_CONFIG)
	printf '\n[[bench]]\nname = "offset"\ndeck = "bench/offset.sp"\npost = "python3 bench/offset_measure.py"\nminutes = 10\n' >> $(OFFSET_CONFIG)

# mismatch samples at one corner, one run at a time
offset: offset-config
	signoff sim $(OFFSET_CONFIG) offset --corner $(CORNER) --samples $(OFFSET_SAMPLES) -j 1 --out $(BUILD)/signoff/offset_$(CORNER)

# review R8: trim at -40 C, hold the codes, read the residual at 105 C (tt process)
offset-r8:
	$(PYTHON) bench/offset_r8.py --samples $(OFFSET_SAMPLES) --dir $(BUILD)/offset/r8
