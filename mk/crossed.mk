# crossed corners outside CI: each block's shortest bench once at each case of kit.CROSSED
CROSSED_BUILD := $(BUILD)/crossed
CROSSED_BLOCKS ?=
CROSSED_CASES ?=

.PHONY: crossed crossed-table

# about 90 minutes, most of it clock tree, CTLE table and h1 loop; CROSSED_BLOCKS="latch pulse" and
# CROSSED_CASES="slow_cold" for a subset
crossed:
	$(PYTHON) bench/crossed.py --build $(CROSSED_BUILD) $(if $(CROSSED_BLOCKS),--blocks $(CROSSED_BLOCKS)) \
		$(if $(CROSSED_CASES),--cases $(CROSSED_CASES))

crossed-table:
	$(PYTHON) bench/crossed.py --build $(CROSSED_BUILD) --table
