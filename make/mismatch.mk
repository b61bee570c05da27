.PHONY: mismatch-test
mismatch-test:
	python3 tests/test_mismatch.py

MISMATCH_DETECTOR_DIR := build/mismatch_detector

# The detector's decks on every seed's clock take about four hours of CPU at ss, so they run outside the
# signoff configuration, from a configuration that adds their bench and row to the project's.
.PHONY: mismatch-detector
mismatch-detector: all
	mkdir -p $(MISMATCH_DETECTOR_DIR)
	printf 'include = ["signoff/sendclock.toml", "benches/mismatch/detector.toml"]\n' > $(MISMATCH_DETECTOR_DIR)/sendclock_mismatch_detector.toml
	$(SIGNOFF) sim $(MISMATCH_DETECTOR_DIR)/sendclock_mismatch_detector.toml mismatch_detector --corner ss -j 1
