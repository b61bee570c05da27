MEASURE_FLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -MMD -MP
MEASURE_LIBRARY := build/measure/waveform.o build/measure/edges.o build/measure/loop.o build/measure/settling.o build/measure/response.o

build/measure/%.o: tools/measure/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -c $< -o $@

build/measure/measure_test.o: tests/measure_test.cpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -Itools/measure -c $< -o $@

build/bin/measure: build/measure/main.o $(MEASURE_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $^ -o $@

build/bin/measure_test: build/measure/measure_test.o $(MEASURE_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $^ -o $@

.PHONY: measure-test
measure-test: build/bin/measure_test build/bin/measure
	build/bin/measure_test build/bin/measure tests/cases/measure build/measure/cases

-include $(wildcard build/measure/*.d)
