#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/common.sh"
measure="$root/build/bin/measure"
[ -x "$measure" ] || { echo "no $measure: run make first" >&2; exit 1; }
cd "$SIGNOFF_DIR"
start=$(date +%s)

# end rates in MHz and their periods in ps
rates=(1250 875)
declare -A periods=([1250]=800 [875]=1142.857)

# compares after the pfd enable before the kick, and after it
settle=6
follow=15

spiceinit

# the core without its cycle detector, which hangs on clk_out and clk_outb alone
core=$root/circuits/sendclock_core.sp
sed -e '/^\* cycle detector$/d' -e '/^X\(bias\|window\|integrator\|compare\) /d' "$core" > core.sp
removed=$(diff "$core" core.sp | sed -n 's/^< //p' | awk '{ print $1, $NF }' | tr '\n' ' ' || true)
[ "$removed" = "* detector Xbias bias Xwindow cycle_window Xintegrator cycle_integrator Xcompare strongarm " ] \
    && [ -z "$(diff "$core" core.sp | grep '^>' || true)" ] \
    || { echo "core.sp did not lose exactly the four detector instances: $removed" >&2; exit 1; }

# deck NAME BAND VCTRL PERIOD KICK CURRENT, times in ps
write_deck() {
    local name=$1 band=$2 vctrl=$3 period=$4 kick=$5 current=$6 code_lines="" tap
    for tap in 1 2 3 4; do
        code_lines="$code_lines+ $(bits 16 5) $(bits 16 5)\n"
    done
    read -r high enable enable_end stop <<< "$(awk -v p="$period" -v n="$settle" -v f="$follow" 'BEGIN {
        printf "%.3f %.3f %.3f %.3f", p / 2 - 20, 1000 + 3.625 * p, 1020 + 3.625 * p, 1000 + (4 + n + f + 0.5) * p }')"
    {
        echo "sendclock core without the cycle detector, $current kick at $SIGNOFF_CORNER"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/circuits/delay_line.sp"
        echo ".include $SIGNOFF_DIR/core.sp"
        sed -e "s/@BAND@/$(bits "$band" 4)/" -e "s/@VCTRL@/$vctrl/" -e "s/@HIGH@/${high}p/" \
            -e "s/@PERIOD@/${period}p/" -e "s/@ENABLE@/${enable}p/" -e "s/@ENABLE_END@/${enable_end}p/" \
            -e "s/@KICK@/${kick}p/" -e "s/@CURRENT@/$current/" -e "s/@STOP@/${stop}p/" -e "s/@NAME@/$name/" \
            -e "s/@CODES@/${code_lines%\\n}/" "$root/benches/kick.cir"
    } > "$name.sp"
    [ "$(grep -c '^+ high low low low low high low low low low$' "$name.sp")" -eq 4 ] && ! grep -q '@' "$name.sp" \
        || { echo "$name.sp was not assembled" >&2; return 1; }
}

# one deck in a subshell, with the CPU seconds of its ngspice run
run_deck() {
    spice_run "$1" || return 1
    cpu_seconds "$BASHPID" > "$1.seconds"
}

# block measurements and the model's loop at this corner
model_bench loop || exit 1
grep -E '^bandwidth_(875|1250)_band[0-9]+_mhz = ' model.log > model_bandwidth.txt \
    || { echo "no bandwidth figures in model.log" >&2; exit 1; }
echo "model_seconds = $(( $(date +%s) - start ))"

# the four decks side by side
declare -A bands vctrls models kicks
jobs=()
for rate in "${rates[@]}"; do
    period=${periods[$rate]}
    read -r band vctrl <<< "$(python3 "$root/benches/model/params.py" lock-point --directory model \
        --vdd "$SIGNOFF_VDD" --period "${period}e-12" --table chain)"
    [ -n "$vctrl" ] || { echo "no lock point at $rate MHz" >&2; exit 1; }
    model=$(sed -n "s/^bandwidth_${rate}_band${band}_mhz = //p" model_bandwidth.txt)
    [ -n "$model" ] || { echo "the model has no bandwidth for band $band at $rate MHz" >&2; exit 1; }
    bands[$rate]=$band
    vctrls[$rate]=$vctrl
    models[$rate]=$model

    # refs follows the reference edge by about 150 ps and the pump's pulse ends about 230 ps after it at ff
    kicks[$rate]=$(awk -v p="$period" -v n="$settle" 'BEGIN { printf "%.3f", 1000 + (4 + n) * p + 300 }')
    for sign in plus minus; do
        if [ "$sign" = plus ]; then current=10u; else current=-10u; fi
        write_deck "kick_${rate}_$sign" "$band" "$vctrl" "$period" "${kicks[$rate]}" "$current"
        run_deck "kick_${rate}_$sign" & jobs+=($!)
    done
done
wait_all "${jobs[@]}" || exit 1

for rate in "${rates[@]}"; do
    band=${bands[$rate]}
    vctrl=${vctrls[$rate]}
    model=${models[$rate]}
    kick=${kicks[$rate]}
    for sign in plus minus; do
        "$measure" phase "kick_${rate}_$sign.txt" --ref 'v(xcore.refs)' --fb 'v(xcore.fb)' --vdd "$SIGNOFF_VDD" \
            > "phase_${rate}_$sign.txt"
    done
    ghz=$(awk -v r="$rate" 'BEGIN { print r / 1000 }')
    kick_ns=$(awk -v k="$kick" 'BEGIN { print k / 1000 }')
    "$measure" response "phase_${rate}_plus.txt" --minus "phase_${rate}_minus.txt" --kick "$kick_ns" \
        --rate "$ghz" > "response_$rate.txt"
    awk -v r="$rate" '$2 == "=" { name = $1
        if (sub(/_mhz$/, "", name)) name = name "_" r "_mhz"
        else if (sub(/_ps$/, "", name)) name = name "_" r "_ps"
        else name = name "_" r
        print name, "=", $3 }' "response_$rate.txt"
    echo "band_$rate = $band"
    echo "vctrl_${rate}_v = $vctrl"
    echo "model_bandwidth_${rate}_mhz = $model"
    echo "deck_${rate}_plus_cpu_seconds = $(cat "kick_${rate}_plus.seconds")"
    echo "deck_${rate}_minus_cpu_seconds = $(cat "kick_${rate}_minus.seconds")"
done

# the highest of every rate
for figure in bandwidth bandwidth_3db; do
    highest=$(awk -v f="$figure" '$1 ~ "^" f "_mhz$" && $2 == "=" { if (n++ == 0 || $3 > m) m = $3 } END { if (n) print m }' \
        response_*.txt)
    [ -n "$highest" ] || { echo "no $figure figure" >&2; exit 1; }
    echo "${figure}_max_mhz = $highest"
done
echo "run_seconds = $(( $(date +%s) - start ))"
echo "cpu_seconds = $(cpu_seconds)"
