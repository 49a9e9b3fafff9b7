# clock buffers, dividers and demultiplexer tree
CLOCKS_BUILD := $(BUILD)/clocks

.PHONY: clocks clocks-tree clocks-tree-corners clocks-headroom clocks-powerup clocks-sweep

clocks: clocks-tree clocks-headroom clocks-powerup

# 88 bits a phase through the whole tree at one corner
clocks-tree:
	$(PYTHON) bench/clocks/clocktree.py --corner $(CORNER) --dir $(CLOCKS_BUILD)/tree-$(CORNER)

clocks-tree-corners:
	$(MAKE) clocks-tree CORNER=tt
	$(MAKE) clocks-tree CORNER=slow
	$(MAKE) clocks-tree CORNER=fast

# device voltages at the supply and temperature ends
clocks-headroom:
	$(PYTHON) bench/clocks/clockheadroom.py --corner fast --dir $(CLOCKS_BUILD)/headroom-fast
	$(PYTHON) bench/clocks/clockheadroom.py --corner slow --temp -40 --vcc 2.375 --dir $(CLOCKS_BUILD)/headroom-cold-2v375
	$(PYTHON) bench/clocks/clockheadroom.py --corner fast --temp 105 --dir $(CLOCKS_BUILD)/headroom-hot-2v625

clocks-powerup:
	$(PYTHON) bench/clocks/clockpowerup.py --corner $(CORNER) --dir $(CLOCKS_BUILD)/powerup-$(CORNER)

# stage-1 timing window at one corner: direct data sources moved against the 4 GHz clock
clocks-sweep:
	$(PYTHON) bench/clocks/clocksweep.py --corner $(CORNER) --shifts=-10,-16,-22,-28 --dir $(CLOCKS_BUILD)/sweep-$(CORNER)
	$(PYTHON) bench/clocks/clocksweep.py --corner $(CORNER) --shifts=24,30,36,42 --dir $(CLOCKS_BUILD)/sweep-$(CORNER)
