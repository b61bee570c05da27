FLOW_PYTHON ?= $(or $(PYTHON_EXE),python3)
FLOW_RUN ?= build/flow/manual

.PHONY: flow flow-test logic-layout
flow:
	bash benches/flow.sh

flow-test:
	python3 tests/test_flow.py

# from the last run of the flow target; only the PNG is kept
logic-layout:
	$(FLOW_PYTHON) tools/plots/layout.py $(FLOW_RUN)/results/asap7/sendclock_logic/base/6_final.gds doc/plots/logic_layout.png
