.PHONY: params-test
params-test:
	python3 tests/test_params.py
	python3 tests/test_detector_params.py
	python3 tests/test_detector_mismatch.py
	python3 tests/test_detector_duty.py
	python3 benches/detector_test.py
