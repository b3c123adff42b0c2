# lanephase MDLL
SHELL := /bin/bash
SIGNOFF ?= signoff

.PHONY: all test unit loop-tt loop-swaps line-tt signoff pending clean

all: measure logic

include mk/measure.mk
include mk/logic.mk

# Short tests of the project's own code, then the whole sign-off run.
test: unit signoff

unit: measure-test logic-test

signoff: all
	@echo "--- signoff/pending"
	@cat signoff/pending
	$(SIGNOFF) run signoff/mdll.toml

# The closed transistor loop at the typical corner.
loop-tt: all
	$(SIGNOFF) sim signoff/mdll.toml loop --corner tt

# Bring-up record: the tt loop with bench stand-ins, one block swapped in a run (after loop-tt).
loop-swaps: all
	bash benches/swaps.sh

line-tt: all
	$(SIGNOFF) sim signoff/mdll.toml line --corner tt

clean:
	rm -rf build
