# slicer thermal memory: L1 0, L1 1 and the error latch, one run for each side (ones, zeros)
MEMORY_RUN = $(BUILD)/memory/$(CORNER)
MEMORY_LONG ?= 1600
# ones zeros, or both for one run that takes ones and then zeros
MEMORY_SIDES ?= ones zeros

.PHONY: memory memory-ones memory-zeros memory-both

# about 1300 CPU s a side at tt; make -j2 runs the two sides at once
memory: $(addprefix memory-,$(MEMORY_SIDES))
	$(PYTHON) bench/memory_fit.py $(addprefix $(MEMORY_RUN)/,$(MEMORY_SIDES)) > $(MEMORY_RUN)/figures.txt
	grep -h cpu_seconds $(addsuffix /run.txt,$(addprefix $(MEMORY_RUN)/,$(MEMORY_SIDES))) >> $(MEMORY_RUN)/figures.txt
	cat $(MEMORY_RUN)/figures.txt

$(MEMORY_RUN)/bias.txt:
	mkdir -p $(MEMORY_RUN)/bias
	$(PYTHON) bench/kit.py bench/memory_bias.sp --corner $(CORNER) --dir $(MEMORY_RUN)/bias > $@

memory-ones memory-zeros memory-both: memory-%: $(MEMORY_RUN)/bias.txt
	mkdir -p $(MEMORY_RUN)/$*
	awk '/^vbn = /{low=$$3} /^vbnh = /{high=$$3} END{if (low == "" || high == "") exit 1; \
	  print ".param side=$(if $(filter ones,$*),1,$(if $(filter zeros,$*),-1,0)) long=$(MEMORY_LONG) bias_n=" low " bias_nh=" high}' $< > $(MEMORY_RUN)/$*/side.sp
	$(PYTHON) bench/kit.py bench/memory.sp --corner $(CORNER) --dir $(MEMORY_RUN)/$* --include $(MEMORY_RUN)/$*/side.sp > $(MEMORY_RUN)/$*/run.txt
