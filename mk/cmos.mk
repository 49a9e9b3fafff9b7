# CMOS back end: converters, clock divider, deserialiser and error subsampler
CMOS_BUILD := $(BUILD)/cmos
CMOS_WORDS ?= 12

.PHONY: cmos cmos-corners cmos-converter

# one corner (CORNER); CMOS_WORDS=5 is the shortest run that compares four words
cmos:
	$(PYTHON) bench/cmos/bench.py --corner $(CORNER) --dir $(CMOS_BUILD)/$(CORNER) --words $(CMOS_WORDS)

cmos-corners:
	$(MAKE) cmos CORNER=tt
	$(MAKE) cmos CORNER=slow
	$(MAKE) cmos CORNER=fast

# the converters alone with the clk2g load, one fed from a cml_div2; CMOS_STRESS=--stress for 2.625 V, 1.26 V, 105 C
cmos-converter:
	$(PYTHON) bench/cmos/converter.py --corner $(CORNER) --dir $(CMOS_BUILD)/converter_$(CORNER)$(if $(CMOS_STRESS),_stress) $(CMOS_STRESS)
