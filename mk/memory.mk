# slicer thermal memory: trips after runs of equal decisions (plain deck, one slicer a run)
SLICER ?= l1_0
MEMORY_RUN = $(BUILD)/memory/$(SLICER)_$(CORNER)
MEMORY_INDEX_l1_0 := 0
MEMORY_INDEX_l1_1 := 1
MEMORY_INDEX_error := 2

.PHONY: memory memory-all

# about 10 CPU minutes a run
memory:
	@test -n "$(MEMORY_INDEX_$(SLICER))" || (echo "SLICER must be l1_0, l1_1 or error"; exit 1)
	mkdir -p $(MEMORY_RUN)
	sed 's/^\.param slicer=0$$/.param slicer=$(MEMORY_INDEX_$(SLICER))/' bench/memory.sp > $(MEMORY_RUN)/memory.sp
	$(PYTHON) bench/kit.py $(MEMORY_RUN)/memory.sp --corner $(CORNER) --dir $(MEMORY_RUN) > $(MEMORY_RUN)/run.txt
	$(PYTHON) bench/memory_fit.py $(MEMORY_RUN)/memory.log > $(MEMORY_RUN)/figures.txt
	grep cpu_seconds $(MEMORY_RUN)/run.txt >> $(MEMORY_RUN)/figures.txt
	cat $(MEMORY_RUN)/figures.txt

# every slicer at tt, slow and fast, one run at a time
memory-all:
	for corner in tt slow fast; do for slicer in l1_0 l1_1 error; do \
		$(MAKE) --no-print-directory memory CORNER=$$corner SLICER=$$slicer || exit 1; \
	done; done
