.PHONY: race-sweep-test
race-sweep-test:
	bash tests/test_race_sweep.sh
