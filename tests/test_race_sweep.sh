#!/usr/bin/env bash
set -uo pipefail
script=benches/race_sweep.sh
cases=tests/cases/race_sweep
failures=0

expect() {
    local mode=$1 name=$2 output
    shift 2
    if ! output=$(bash "$script" "--$mode" "$cases/$name.txt" 2>&1); then
        echo "FAIL $name: exited non-zero: $output"
        failures=$(( failures + 1 ))
        return
    fi
    for line in "$@"; do
        if ! grep -qxF "$line" <<< "$output"; then
            echo "FAIL $name: no '$line' in: $output"
            failures=$(( failures + 1 ))
        fi
    done
}

refuse() {
    local name=$1
    if bash "$script" --figures "$cases/$name.txt" > /dev/null 2>&1; then
        echo "FAIL $name: accepted"
        failures=$(( failures + 1 ))
    fi
}

# flip on either side of T = D, points in both orders
for name in flip_above flip_above_reversed; do
    expect figures $name "flip_error_ps = 3.00" "late_at_minus10 = 0" "late_at_plus10 = 1" \
        "launch_skew_ps = -0.800" "gate_delay_ps = 8.00" "band = 4" "line_delay_ps = 960.0" "en_delay_max_ps = 162.0" "arm_delay_min_ps = 70.0"
done
for name in flip_below flip_below_reversed; do
    expect figures $name "flip_error_ps = -5.50" "launch_skew_ps = 2.000"
done

# swapped decision and undecided ends
expect figures inverted "flip_error_ps = 100.00" "late_at_minus10 = 1" "late_at_plus10 = 0"
expect figures undecided "flip_error_ps = 98.00" "late_at_minus10 = 1" "late_at_plus10 = 0"

# next period of the sweep
expect next bracket "9.6e-10"
expect next gallop_above "9.63e-10"
expect next gallop_below "9.57e-10"
expect next narrow_above "9.56e-10"
if [ -n "$(bash "$script" --next "$cases/flip_above.txt")" ]; then
    echo "FAIL flip_above: a resolved flip asked for another period"
    failures=$(( failures + 1 ))
fi

# missing and garbled input
for name in no_flip no_gate no_end garbled short_line empty missing; do
    refuse $name
done

if (( failures )); then
    echo "race_sweep: $failures failures"
    exit 1
fi
echo "race_sweep: all cases pass"
