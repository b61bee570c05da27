AREA_LEF ?= $(FLOW_HOME)/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef

.PHONY: area area-test
# device-area estimate of the analog core
area:
	mkdir -p build
	python3 tools/area/area.py sendclock_core circuits/*.sp --lef $(AREA_LEF) | tee build/area.txt

area-test:
	python3 tests/test_area.py
