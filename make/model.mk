MODEL_FLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -MMD -MP
MODEL_LIBRARY := $(addprefix build/model/,parameters.o line.o charge_pump.o pfd.o detectors.o output_edges.o \
    cycle_detector.o loop.o analysis.o experiments.o response.o)

VERILATOR ?= verilator
VERILATED := build/verilated
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED_FLAGS := -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
VERILATED_LIBRARY := $(VERILATED)/Vsendclock_logic__ALL.a $(VERILATED)/libverilated.a

build/model/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -c $< -o $@

# the bandwidth's response fit is the measure tool's own
build/model/experiments.o: MODEL_FLAGS += -Itools/measure

build/model/response.o: tools/measure/response.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -c $< -o $@

# the Verilated logic, built again whenever an RTL file changes
$(VERILATED_LIBRARY) $(VERILATED)/Vsendclock_logic.h &: $(wildcard rtl/*.sv)
	@test -n "$(wildcard rtl/*.sv)" || { echo "no RTL in rtl/" >&2; exit 1; }
	rm -rf $(VERILATED)
	mkdir -p $(dir $(VERILATED))
	$(VERILATOR) --cc --build -j 2 -Wno-fatal --public-flat-rw --top-module sendclock_logic -Mdir $(VERILATED) \
	    -CFLAGS -O2 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" rtl/*.sv

build/model/verilated_logic.o build/model/logic_bench.o: build/model/%.o: model/%.cpp $(VERILATED)/Vsendclock_logic.h
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) $(VERILATED_FLAGS) -c $< -o $@

build/model/model_test.o: tests/model_test.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -Imodel -c $< -o $@

build/bin/model: build/model/main.o build/model/verilated_logic.o $(MODEL_LIBRARY) $(VERILATED_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $^ -pthread -o $@

build/bin/logic_bench: build/model/logic_bench.o build/model/verilated_logic.o $(MODEL_LIBRARY) $(VERILATED_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $^ -pthread -o $@

build/bin/model_test: build/model/model_test.o $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $^ -o $@

.PHONY: model-test
model-test: build/bin/model_test
	build/bin/model_test tests/cases/model

-include $(wildcard build/model/*.d)
