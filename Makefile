# lanephase MDLL
SHELL := /bin/bash
SIGNOFF ?= signoff

.PHONY: all test unit bench-test loop-tt loop-full model-tt line-tt line-study line-checks stage-study stage-loads stage-wires side-skew signoff pending clean

all: measure logic model

include mk/measure.mk
include mk/logic.mk
include mk/model.mk

# Short tests of the project's own code, then the whole sign-off run.
test: unit signoff

unit: measure-test logic-test model-test bench-test

signoff: all
	@echo "--- signoff/pending"
	@cat signoff/pending
	$(SIGNOFF) run signoff/mdll.toml

# The closed loop at the typical corner (its two runs and the model against them), showing
# its progress as it runs.
loop-tt: all
	SIGNOFF=$(SIGNOFF) bash benches/follow.sh loop tt

# The loop model's bench at the typical corner.
model-tt: all
	SIGNOFF=$(SIGNOFF) bash benches/follow.sh model tt

# The single run from park to lock on transistors alone at each corner (studies/study.toml),
# outside CI; its figures are recorded in doc/datasheet.md.
loop-full: all
	for corner in tt ss ff; do SIGNOFF=$(SIGNOFF) CONFIG=studies/study.toml bash benches/follow.sh loop_full $$corner || exit 1; done

line-tt: all
	$(SIGNOFF) sim signoff/mdll.toml line --corner tt

# The line bench's sweep band ends with the phase buffers, wire and lane samplers, and the
# starts from all nodes at 0 V (studies/line_study.py), at tt; CORNER=ss or ff for the others.
CORNER ?= tt
line-study: all
	$(SIGNOFF) sim studies/study.toml line_study --corner $(CORNER)

# What the line bench's lean settings give up (two cycles a band case, the carry sweep's step)
# and a faster start it does not take, recorded in notes/bench_checks.md; at each corner.
line-checks: all
	for corner in tt ss ff; do $(SIGNOFF) sim studies/study.toml line_checks --corner $$corner || exit 1; done

# Design studies (studies/study.toml; no row reads them and CI does not run them): stage delay
# and side skew for every band at each corner, the fastest band's load split at ss, and its cost
# of wire on each node kind at ss.
stage-study: all
	for corner in tt ss ff; do $(SIGNOFF) sim studies/study.toml stage --corner $$corner || exit 1; done

stage-loads: all
	$(SIGNOFF) sim studies/study.toml stage_loads --corner ss

stage-wires: all
	$(SIGNOFF) sim studies/study.toml stage_wires --corner ss

# The benches' and studies' own measurements (no simulator runs).
bench-test:
	python3 tests/benches/test_phases.py
	python3 tests/benches/test_noise_state.py
	python3 tests/studies/test_line_study.py
	python3 tests/studies/test_stage_wires.py

# Side skew of the free ring at each corner's 640 MHz code, for the stage as it stands and for
# variants of its cross pair and n keepers, with the tight range end (band 0 at ss, band 15 at ff)
side-skew: all
	for corner in tt ss ff; do $(SIGNOFF) sim studies/study.toml side_skew --corner $$corner || exit 1; done

clean:
	rm -rf build

# selgen's cases that no row reads (edge latch, cut pulses, park and unpark) at each corner,
# outside CI (benches/selgen_cases.toml); the selgen bench runs only the cases its rows read.
.PHONY: selgen-cases
selgen-cases: all
	for corner in tt ss ff; do $(SIGNOFF) sim benches/selgen_cases.toml selgen_cases --corner $$corner || exit 1; done
