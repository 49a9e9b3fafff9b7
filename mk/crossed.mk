# crossed corners outside CI: each block's shortest bench once at each case of kit.CROSSED
CROSSED_BUILD := $(BUILD)/crossed
CROSSED_BLOCKS ?=

.PHONY: crossed crossed-table

# about 90 minutes, most of it clock tree, CTLE table and h1 loop; CROSSED_BLOCKS="latch pulse" for a subset
crossed:
	$(PYTHON) bench/crossed.py --build $(CROSSED_BUILD) $(if $(CROSSED_BLOCKS),--blocks $(CROSSED_BLOCKS))

crossed-table:
	$(PYTHON) bench/crossed.py --build $(CROSSED_BUILD) --table
