# slicer offset bench: the deck comes from its generator; signoff runs it per sample
OFFSET_SAMPLES ?= 30
OFFSET_JOBS ?= 2
OFFSET_CONFIG := $(BUILD)/offset/offset.toml

.PHONY: offset offset-deck offset-r8 offset-config

# regenerate the committed deck from its generator
offset-deck:
	$(PYTHON) bench/offset_deck.py

# The bench stays out of signoff/lane.toml until its 90 runs fit the CI's CPU (about
# 100 CPU s a sample); this configuration adds it to a copy for runs by hand.
offset-config:
	mkdir -p $(BUILD)/offset
	cp signoff/lane.toml $(OFFSET_CONFIG)
	printf '\n[[bench]]\nname = "offset"\ncommand = "python3 bench/offset.py"\ncell = ["rx_input", "ctle1", "ctle2", "dfe_core", "err_latch", "clk_buffer", "lvl_shift", "bias", "idac"]\nminutes = 35\n' >> $(OFFSET_CONFIG)

# mismatch samples at one corner, as signoff run draws them
offset: offset-config
	signoff sim $(OFFSET_CONFIG) offset --corner $(CORNER) --samples $(OFFSET_SAMPLES) -j $(OFFSET_JOBS) --out $(BUILD)/signoff/offset_$(CORNER)

# review R8 alone on one sample: trim at -40 C, hold the codes, read at 105 C
offset-r8:
	$(PYTHON) bench/offset.py --r8 --corner $(CORNER) --seed $(or $(SEED),1) --dir $(BUILD)/offset/r8_$(CORNER)
