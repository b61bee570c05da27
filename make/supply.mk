.PHONY: supply-test
supply-test:
	python3 tests/test_supply.py
	python3 benches/supply/test_compared.py
