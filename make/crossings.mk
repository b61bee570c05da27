CROSSING_BENCHES ?=

.PHONY: crossings crossings-test
crossings: all
	SIGNOFF=$(SIGNOFF) bash benches/crossings.sh $(CROSSING_BENCHES)

crossings-test:
	bash benches/crossings.sh --test
