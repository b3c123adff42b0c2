# lanephase MDLL
SHELL := /bin/bash
SIGNOFF ?= signoff

.PHONY: all test unit loop-tt loop-swaps line-tt stage-study stage-loads signoff pending clean

all: measure logic model

include mk/measure.mk
include mk/logic.mk
include mk/model.mk

# Short tests of the project's own code, then the whole sign-off run.
test: unit signoff

unit: measure-test logic-test model-test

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

# Design studies (benches/study.toml; no row reads them and CI does not run them): stage delay
# and side skew for every band at each corner, and the fastest band's load split at ss.
stage-study: all
	for corner in tt ss ff; do $(SIGNOFF) sim benches/study.toml stage --corner $$corner || exit 1; done

stage-loads: all
	$(SIGNOFF) sim benches/study.toml stage_loads --corner ss

clean:
	rm -rf build
