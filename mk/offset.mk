# slicer offset bench: the deck comes from its generator; signoff runs it per sample
OFFSET_SAMPLES ?= 3

.PHONY: offset offset-deck offset-r8

# regenerate the committed deck from its generator
offset-deck:
	$(PYTHON) bench/offset_deck.py

# mismatch samples at one corner, one run at a time
offset:
	signoff sim signoff/lane.toml offset --corner $(CORNER) --samples $(OFFSET_SAMPLES) -j 1 --out $(BUILD)/signoff/offset_$(CORNER)

# review R8: trim at -40 C, hold the codes, read the residual at 105 C (tt process)
offset-r8:
	$(PYTHON) bench/offset_r8.py --samples $(OFFSET_SAMPLES) --dir $(BUILD)/offset/r8
