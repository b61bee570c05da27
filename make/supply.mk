.PHONY: supply-test
supply-test:
	python3 tests/test_supply.py
