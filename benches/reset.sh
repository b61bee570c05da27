#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
mkdir -p "$work"

fail() { echo "reset: $*" >&2; exit 1; }

# figure NAME FILE prints the single integer figure NAME from FILE, or fails
figure() {
    local lines
    lines=$(grep -E "^$1 = " "$2" || true)
    [[ -n $lines ]] || fail "no $1 in $2"
    [[ $(wc -l <<< "$lines") -eq 1 ]] || fail "$1 printed more than once in $2"
    [[ $lines =~ ^$1\ =\ ([0-9]+)$ ]] || fail "unreadable line '$lines' in $2"
    echo "${BASH_REMATCH[1]}"
}

# output bits declared by the top module
declared=$(awk '
    /^[[:space:]]*output/ {
        width = 1
        if (match($0, /\[[0-9]+:[0-9]+\]/)) {
            split(substr($0, RSTART + 1, RLENGTH - 2), bounds, ":")
            width = bounds[1] - bounds[2] + 1
        }
        total += width
    }
    END { print total + 0 }' "$root/rtl/sendclock_logic.sv")
(( declared > 0 )) || fail "no outputs found in rtl/sendclock_logic.sv"

iverilog -g2012 -o "$work/reset.vvp" -s reset_tb "$root/benches/reset_tb.sv" "$root"/rtl/*.sv \
    > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; fail "compilation failed"; }

vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || fail "simulation failed"
checked=$(figure outputs_checked "$work/reset.log")
unknown=$(figure unknown_outputs "$work/reset.log")
code_errors=$(figure code_reset_errors "$work/reset.log")
(( checked == declared )) || fail "checked $checked output bits, the top module declares $declared"
(( code_errors == 0 )) || fail "codes not at mid-code or apply high in or after reset ($code_errors)"
stopped=$(figure stopped_checks "$work/reset.log")
stop_errors=$(figure stop_errors "$work/reset.log")
(( stopped > 0 )) || fail "no check made with the reference stopped"
(( stop_errors == 0 )) || fail "no lock around the stop, or the stop left locked, loss_of_lock, pfd_en or hold_fast wrong ($stop_errors)"

# the counter must see a forced X and a forced Z on outputs that were known
vvp -n "$work/reset.vvp" +inject > "$work/inject.log" 2>&1 || fail "self-test simulation failed"
expected=$(figure injected_expected "$work/inject.log")
counted=$(figure injected_counted "$work/inject.log")
(( expected > 0 )) || fail "self-test found both forced outputs already unknown"
(( counted == expected )) || fail "self-test counted $counted forced outputs, expected $expected"
forced=$(figure injected_code_errors "$work/inject.log")
(( forced == 1 )) || fail "self-test counted $forced errors for a forced apply, expected 1"

echo "outputs_checked = $checked"
echo "unknown_outputs = $unknown"
