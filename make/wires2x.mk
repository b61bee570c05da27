WIRES2X_CONFIG ?= signoff/sendclock.toml
WIRES2X_CORNERS ?= tt ss ff
WIRES2X_BENCHES ?=
NOMINAL ?=
WIRES2X_DIR ?= build/wires2x
WIRES2X_REPORT ?= runs/wires2x.md

WIRES2X := python3 tools/wires2x/wires2x.py
WIRES2X_SCOPE = --config $(WIRES2X_CONFIG) --corners "$(WIRES2X_CORNERS)" --benches "$(WIRES2X_BENCHES)" \
    --nominal "$(NOMINAL)" --directory $(WIRES2X_DIR)
# variables set on the command line, named in the report's first lines
WIRES2X_SET = $(foreach name,WIRES2X_CONFIG WIRES2X_CORNERS WIRES2X_BENCHES NOMINAL,$(if \
    $(filter command line environment,$(origin $(name))),$(name)="$($(name))"))
WIRES2X_COMMAND = $(strip make wires2x $(WIRES2X_SET))

.PHONY: wires2x wires2x-report wires2x-test

# A failed run only leaves its status, so make goes on with the others and the report is written
# before the target fails.
wires2x: all
	$(WIRES2X) plan $(WIRES2X_SCOPE) --signoff $(SIGNOFF) --out $(WIRES2X_DIR)/runs.mk
	-$(MAKE) -k -f $(WIRES2X_DIR)/runs.mk
	$(WIRES2X) report $(WIRES2X_SCOPE) --out $(WIRES2X_REPORT) --command '$(WIRES2X_COMMAND)'

# the report again from the runs already in WIRES2X_DIR
wires2x-report:
	$(WIRES2X) report $(WIRES2X_SCOPE) --out $(WIRES2X_REPORT) --command '$(WIRES2X_COMMAND)'

wires2x-test:
	python3 tests/test_wires2x.py
