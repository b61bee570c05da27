TRIM_STEP_CORNERS ?= ss,ff
TRIM_STEP_DIR := build/trim_step

.PHONY: trim-step trim-step-test

# The stepping-code bench takes 75 to 80 minutes of CPU a corner, so it runs outside the signoff
# configuration, from a configuration that adds its bench and rows to the project's.
trim-step: all
	mkdir -p $(TRIM_STEP_DIR)
	printf 'include = ["signoff/sendclock.toml", "benches/trim_step/trim_step.toml"]\n' > $(TRIM_STEP_DIR)/sendclock_trim_step.toml
	$(SIGNOFF) sim $(TRIM_STEP_DIR)/sendclock_trim_step.toml trim_step --corner $(TRIM_STEP_CORNERS) -j 2

trim-step-test:
	python3 benches/trim_step/test_measure.py
