# piatrack-rx: build, block benches and sign-off
PYTHON ?= python3
CORNER ?= tt
BUILD := build

export PYTHONPATH := $(CURDIR)/bench:$(CURDIR)/budget:$(CURDIR)/channel

.PHONY: all test check signoff lane clean

all: channel ctle-ac budget

include mk/*.mk

# unit tests of the project's own measurements and generators
check: all
	$(PYTHON) -m pytest -q tests

# the README's test command: build, own tests, then every sign-off configuration whole
test: check signoff

signoff: all
	bash tools/signoff_all.sh

lane: all
	signoff sim signoff/lane.toml lane --corner $(CORNER)

clean:
	rm -rf $(BUILD)
