.PHONY: params-test
params-test:
	python3 tests/test_params.py
