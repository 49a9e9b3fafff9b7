# slicer thermal memory: L1 0, L1 1 and the error latch, one run for each side (ones, zeros)
MEMORY_RUN = $(BUILD)/memory/$(CORNER)
MEMORY_LONG ?= 1600

.PHONY: memory memory-ones memory-zeros

# about 2000 CPU s a side at tt; run with -j2 to take the two sides at once
memory: memory-ones memory-zeros
	$(PYTHON) bench/memory_fit.py $(MEMORY_RUN)/ones $(MEMORY_RUN)/zeros > $(MEMORY_RUN)/figures.txt
	grep -h cpu_seconds $(MEMORY_RUN)/ones/run.txt $(MEMORY_RUN)/zeros/run.txt >> $(MEMORY_RUN)/figures.txt
	cat $(MEMORY_RUN)/figures.txt

memory-ones memory-zeros: memory-%:
	mkdir -p $(MEMORY_RUN)/$*
	echo ".param side=$(if $(filter ones,$*),1,-1) long=$(MEMORY_LONG)" > $(MEMORY_RUN)/$*/side.sp
	$(PYTHON) bench/kit.py bench/memory.sp --corner $(CORNER) --dir $(MEMORY_RUN)/$* --include $(MEMORY_RUN)/$*/side.sp > $(MEMORY_RUN)/$*/run.txt
