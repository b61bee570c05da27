TRIM_STEP_CORNERS ?= ss ff

.PHONY: trim-step trim-step-test

# one signoff sim a corner, each with its own output folder, as signoff refuses a second run of a
# bench while the first holds its folder
trim-step: all
	for corner in $(TRIM_STEP_CORNERS); do \
	    $(SIGNOFF) sim signoff/sendclock.toml trim_step --corner $$corner -j 1 --out build/trim_step-$$corner & \
	done; wait

trim-step-test:
	python3 benches/trim_step/test_measure.py
