# bias, idac and lvl_shift benches
DAC_BUILD := $(BUILD)/dac
DAC_BENCHES := bias idac lvl_shift

.PHONY: dac dac-corner $(addprefix dac-,$(DAC_BENCHES))

# one corner (CORNER), every bench
dac-corner: $(addprefix dac-,$(DAC_BENCHES))

$(addprefix dac-,$(DAC_BENCHES)): dac-%:
	$(PYTHON) bench/dac/run.py $* --corner $(CORNER) --build $(DAC_BUILD)

# every bench at tt, slow and fast, one ngspice run at a time
dac:
	for corner in tt slow fast; do \
	  for bench in $(DAC_BENCHES); do \
	    $(PYTHON) bench/dac/run.py $$bench --corner $$corner --build $(DAC_BUILD) || exit 1; \
	  done; \
	done
