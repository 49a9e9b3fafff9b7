# slicer thermal memory: L1 0, L1 1 and the error latch in one plain deck a corner
MEMORY_RUN = $(BUILD)/memory/$(CORNER)

.PHONY: memory

# more than 45 CPU minutes a corner (slow), most of it in the two 200 ns runs
memory:
	mkdir -p $(MEMORY_RUN)
	$(PYTHON) bench/kit.py bench/memory.sp --corner $(CORNER) --dir $(MEMORY_RUN) > $(MEMORY_RUN)/run.txt
	$(PYTHON) bench/memory_fit.py $(MEMORY_RUN)/memory.log $(MEMORY_RUN)/memory.raw > $(MEMORY_RUN)/figures.txt
	grep cpu_seconds $(MEMORY_RUN)/run.txt >> $(MEMORY_RUN)/figures.txt
	cat $(MEMORY_RUN)/figures.txt
