# slicer offset bench: the deck comes from its generator; signoff runs it per sample
OFFSET_SAMPLES ?= 30
OFFSET_JOBS ?= 2

.PHONY: offset offset-deck offset-r8

# regenerate the committed deck from its generator
offset-deck:
	$(PYTHON) bench/offset_deck.py

# mismatch samples at one corner, as signoff run draws them
offset:
	signoff sim signoff/lane.toml offset --corner $(CORNER) --samples $(OFFSET_SAMPLES) -j $(OFFSET_JOBS) --out $(BUILD)/signoff/offset_$(CORNER)

# review R8 alone on one sample: trim at -40 C, hold the codes, read at 105 C
offset-r8:
	$(PYTHON) bench/offset.py --r8 --corner $(CORNER) --seed $(or $(SEED),1) --dir $(BUILD)/offset/r8_$(CORNER)
