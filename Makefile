SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all loop behavioural test check signoff pending
all: build/bin/measure build/bin/model build/bin/logic_bench

include make/measure.mk
include make/model.mk
include make/rtl.mk
include make/params.mk
include make/race_sweep.mk
include make/crossings.mk
include make/plots.mk
include make/flow.mk
include make/mismatch.mk
include make/noise.mk
include make/supply.mk
include make/area.mk
include make/wires2x.mk
include make/trim_step.mk

# the whole loop on transistors at one corner
loop: build/bin/measure build/bin/model
	$(SIGNOFF) sim signoff/sendclock.toml loop --corner $(CORNER)

behavioural: build/bin/measure
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp > run.log 2>&1
	grep -q "Simulation executed" build/behavioural/run.log
	build/bin/measure phase build/behavioural/loop.txt --ref 'v(ref)' --fb 'v(fb)' --vdd 0.7 > build/behavioural/phase.txt
	@head -3 build/behavioural/phase.txt; echo ...; tail -3 build/behavioural/phase.txt

test: measure-test model-test params-test race-sweep-test crossings-test flow-test mismatch-test noise-test supply-test area-test wires2x-test trim-step-test rtl-lint rtl-synth

check: all test signoff pending

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
