RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_TOP := sendclock_logic

.PHONY: rtl-lint rtl-synth
rtl-lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)

# the lost latch must be the only flop with an active-high asynchronous set, and no latch may appear
rtl-synth:
	@mkdir -p build/rtl
	yosys -p "read_slang $(RTL_SOURCES) --top $(RTL_TOP); synth -top $(RTL_TOP); stat" > build/rtl/synth.log 2>&1 \
	    || { tail -20 build/rtl/synth.log; exit 1; }
	@tac build/rtl/synth.log | sed '/Printing statistics/q' | tac > build/rtl/stat.txt
	@grep -E 'cells$$|\$$_' build/rtl/stat.txt
	@if grep -qE '\$$_(DLATCH|SR)' build/rtl/stat.txt; then echo "rtl-synth: latch inferred"; exit 1; fi
	@sets=$$(awk '$$2 ~ /^\$$_DFFE?_PP1/ { total += $$1 } END { print total + 0 }' build/rtl/stat.txt); \
	    if [ "$$sets" -ne 1 ]; then echo "rtl-synth: $$sets flops with an asynchronous set, expected 1"; exit 1; fi
