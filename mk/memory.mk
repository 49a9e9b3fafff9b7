# slicer thermal memory: L1 0, L1 1 and the error latch
MEMORY_RUN = $(BUILD)/memory/$(CORNER)
MEMORY_LONG ?= 240
# periods of alternating data between sequences; 240 leaves 5% of a shift at a 10 ns recovery
MEMORY_SPACING ?= 240
# Decks of one corner: a side (both, ones or zeros), whole or as its -runs and -long parts.
# Two shorter decks lose less to a NaN stop than one whole deck.
MEMORY_DECKS ?= both-runs both-long

memory_side = $(if $(filter ones,$(1)),1,$(if $(filter zeros,$(1)),-1,0))
memory_part = $(if $(filter runs,$(1)),1,$(if $(filter long,$(1)),2,0))

MEMORY_TARGETS = $(addprefix memory-,$(foreach side,both ones zeros,$(side) $(side)-runs $(side)-long))

.PHONY: memory $(MEMORY_TARGETS)

memory: $(addprefix memory-,$(MEMORY_DECKS))
	$(PYTHON) bench/memory_fit.py $(addprefix $(MEMORY_RUN)/,$(MEMORY_DECKS)) > $(MEMORY_RUN)/figures.txt
	grep -h cpu_seconds $(addsuffix /run.txt,$(addprefix $(MEMORY_RUN)/,$(MEMORY_DECKS))) >> $(MEMORY_RUN)/figures.txt
	cat $(MEMORY_RUN)/figures.txt

$(MEMORY_RUN)/bias.txt:
	mkdir -p $(MEMORY_RUN)/bias
	$(PYTHON) bench/kit.py bench/memory_bias.sp --corner $(CORNER) --dir $(MEMORY_RUN)/bias > $@

$(MEMORY_TARGETS): memory-%: $(MEMORY_RUN)/bias.txt
	mkdir -p $(MEMORY_RUN)/$*
	awk '/^vbn = /{low=$$3} /^vbnh = /{high=$$3} END{if (low == "" || high == "") exit 1; \
	  print ".param side=$(call memory_side,$(firstword $(subst -, ,$*))) part=$(call memory_part,$(word 2,$(subst -, ,$*))) long=$(MEMORY_LONG) spacing=$(MEMORY_SPACING) bias_n=" low " bias_nh=" high}' $< > $(MEMORY_RUN)/$*/side.sp
	$(PYTHON) bench/kit.py bench/memory.sp --corner $(CORNER) --dir $(MEMORY_RUN)/$* --include $(MEMORY_RUN)/$*/side.sp > $(MEMORY_RUN)/$*/run.txt
