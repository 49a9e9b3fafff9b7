# CMOS back end: converters, clock divider, deserialiser and error subsampler
CMOS_BUILD := $(BUILD)/cmos

.PHONY: cmos cmos-corners

# one corner (CORNER)
cmos:
	$(PYTHON) bench/cmos/bench.py --corner $(CORNER) --dir $(CMOS_BUILD)/$(CORNER)

cmos-corners:
	$(MAKE) cmos CORNER=tt
	$(MAKE) cmos CORNER=slow
	$(MAKE) cmos CORNER=fast
