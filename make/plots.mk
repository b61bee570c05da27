PLOTS_VENV := build/plots/venv
PLOTS_PYTHON := $(PLOTS_VENV)/bin/python3
PLOTS_RUN ?= build/signoff/sendclock/spec

$(PLOTS_PYTHON):
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_PYTHON) -m pip install --quiet matplotlib

# from the line and loop outputs of the last whole signoff run
.PHONY: plots
plots: $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) tools/plots/tuning_curves.py doc/plots/tuning_curves.png \
	    tt=$(PLOTS_RUN)/line/tt/command.log ss=$(PLOTS_RUN)/line/ss/command.log ff=$(PLOTS_RUN)/line/ff/command.log
	$(PLOTS_PYTHON) tools/plots/lock_transient.py $(PLOTS_RUN)/loop/tt/phase.txt doc/plots/lock_transient.png
