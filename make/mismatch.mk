.PHONY: mismatch-test
mismatch-test:
	python3 tests/test_mismatch.py
