#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/common.sh"
tool="python3 $root/benches/mismatch/mismatch.py"
part=${1:-line}
case "$part" in
    line | detector) ;;
    *) echo "usage: mismatch.sh [line|detector]" >&2; exit 1 ;;
esac
if [ "$part" = detector ] && [ "$SIGNOFF_CORNER" != ss ]; then
    echo "the detector's agreement is measured at ss only"
    exit 0
fi
model="$root/build/bin/model"
[ -x "$model" ] || { echo "no $model: run make first" >&2; exit 1; }
# the codes must come from the logic as it stands in rtl/ and the model as it stands in model/
stale=$(find "$root/rtl" "$root/model" -newer "$model" -type f | head -1)
[ -z "$stale" ] || { echo "$model is older than $stale: run make first" >&2; exit 1; }
cd "$SIGNOFF_DIR"
start=$(date +%s)

seeds=(1 2 3 4 5 6 7 8)
period=800e-12
vdd=$SIGNOFF_VDD
half=$(python3 -c "print($vdd / 2)")

# block measurements and the model at this corner
model_bench
echo "model_seconds = $(( $(date +%s) - start ))"
$tool detector-parameters --directory model
read -r band vctrl <<< "$(python3 "$root/benches/model/params.py" lock-point --directory model --vdd "$vdd" --period "$period")"

# the model bench's edges deck with a band, a vctrl and one code for each trim line, tap 1 first.
# The reference starts at 1 ns, not 2 ns, which moves no edge of the second launch by 0.01 ps and
# saves about a fifth of every run.
stimulus() {
    sed -E -e "s/@BAND@/$(bits "$1" 4)/" -e "s/@VCTRL@/$2/" -e 's/^(Vref ref_source 0 pulse\(0 \{vdd\}) 2n /\1 1n /' \
        "${@:3}" "$root/benches/model/edges.cir"
}

body() {
    local tap codes=("${@:3}") script=()
    for tap in 1 2 3 4 5 6 7 8; do
        script+=(-e "s/^(Xtrim$tap +[^ ]+ +[^ ]+)( +(high|low)){5} /\\1 $(bits "${codes[tap - 1]}" 5) /")
    done
    stimulus "$1" "$2" "${script[@]}"
}

check_codes() {
    local file=$1 tap codes=("${@:2}")
    grep -q "^Vref ref_source 0 pulse(0 {vdd} 1n " "$file" || { echo "the reference of $file does not start at 1 ns" >&2; return 1; }
    [ "$(grep -c '^Xtrim' "$file")" -eq 8 ] || { echo "$file does not hold eight trim lines" >&2; return 1; }
    for tap in 1 2 3 4 5 6 7 8; do
        grep -q "^Xtrim$tap [^ ]* [^ ]* $(bits "${codes[tap - 1]}" 5) " "$file" \
            || { echo "the code of tap $tap did not reach $file" >&2; return 1; }
    done
}

# the same deck without trims, combiner and buffer
line_body() {
    stimulus "$1" "$2" -e '/^(Xtrim|Nregister_clock|Cregister_clock|Xcombiner|Xbuffer|Cserializer|Cdetector)/d'
}

check_line() {
    grep -q "^Vref ref_source 0 pulse(0 {vdd} 1n " "$1" || { echo "the reference of $1 does not start at 1 ns" >&2; return 1; }
    grep -q "^Xline " "$1" && ! grep -q "^Xtrim\|^Nregister_clock\|^Xcombiner\|^Xbuffer" "$1" \
        || { echo "$1 does not hold the line alone" >&2; return 1; }
}

# fb less refs of the first launch
probe_control() {
    echo ".control"
    echo "save v(refs) v(fb)"
    echo "tran 0.5p 2300p 0 2.5p uic"
    echo "meas tran sensed_ref when v(refs)=$half td=1000p rise=1"
    echo "meas tran sensed_fb when v(fb)=$half td=\$&sensed_ref rise=1"
    echo "let line_delay = sensed_fb - sensed_ref"
    echo "echo probe \$&line_delay"
    echo "echo done"
    echo ".endc"
    echo ".end"
}

# edges of the second launch, the first to meet the edges of an earlier one in every stage; all
# times are printed after its tap 0 edge, since echo keeps six digits
edges_control() {
    local n edge line="" trimmed="" clock=""
    echo ".control"
    echo "save v(xline.tap0) v(refs) v(fb) $(for n in 1 2 3 4 5 6 7 8; do printf 'v(tap%d) v(edge%d) ' $n $n; done)v(clock) v(combined)"
    echo "tran 0.5p 3100p 0 2.5p uic"
    echo "meas tran t0 when v(xline.tap0)=$half td=1800p rise=1"
    echo "meas tran sensed_ref when v(refs)=$half td=1800p rise=1"
    for n in 1 2 3 4 5 6 7 8; do
        if (( n % 2 )); then edge=fall; else edge=rise; fi
        echo "meas tran t$n when v(tap$n)=$half td=\$&t$(( n - 1 )) $edge=1"
        echo "meas tran e$n when v(edge$n)=$half td=\$&t$n $edge=1"
        echo "meas tran c$n when v(clock)=$half td=\$&e$n $edge=1"
    done
    echo "meas tran sensed_fb when v(fb)=$half td=\$&t8 rise=1"
    echo "let after_ref = sensed_ref - t0"
    echo "let after_fb = sensed_fb - t0"
    for n in 1 2 3 4 5 6 7 8; do
        echo "let after_t$n = t$n - t0"
        echo "let after_e$n = e$n - t0"
        echo "let after_c$n = c$n - t0"
        line="$line \$&after_t$n"
        trimmed="$trimmed \$&after_e$n"
        clock="$clock \$&after_c$n"
    done
    echo "echo origin \$&t0"
    echo "echo line \$&after_ref$line \$&after_fb"
    echo "echo trimmed$trimmed"
    echo "echo clock$clock"
    echo "set wr_singlescale"
    echo "wrdata $1.combined.txt v(combined)"
    echo "echo done"
    echo ".endc"
    echo ".end"
}

detector_control() {
    cat "$1.control"
}

# every FinFET of the project's subcircuits gets its own delvtrand, drawn here from the seed and
# its instance path and written into a renamed copy of its subcircuit, so the line of one seed
# is the same device for device in all its decks. Seeding ngspice's agauss was not used, since
# signoff's header sets its own seed option for every run. The kit cells (tie cells and the
# inverters loading refs and fb) and the pump-side diode of the deck stay nominal.
assemble() {
    local name=$1 title=$2 control=$3 seed=${4:-}
    if [ -n "$seed" ]; then
        $tool vary --seed "$seed" --circuits "$root/circuits" --library "$SIGNOFF_NETLIST" \
            --library "$root/circuits/delay_line.sp" --deck "$name.cir" --out "$name.varied" > "$name.vary.log"
    else
        cp "$name.cir" "$name.varied"
    fi
    {
        echo "$title at $SIGNOFF_CORNER"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/circuits/delay_line.sp"
        cat "$name.varied"
        $control "$name"
    } > "$name.sp"
}

# ASAP7 runs can abort with exit code 0, and a failed meas keeps its old value
run() {
    ngspice -b "$1.sp" > "$1.log" 2> "$1.err" || true
    if grep -qi "error\|too small\|aborted\|failed!" "$1.log" "$1.err" || ! grep -q "^done$" "$1.log"; then
        echo "ngspice did not finish $1 cleanly, see $SIGNOFF_DIR/$1.log and $1.err" >&2
        return 1
    fi
}

# two runs at a time
run_all() {
    local name running=0 failed=0
    for name in "$@"; do
        if (( running == 2 )); then
            wait -n || failed=1
            running=$(( running - 1 ))
        fi
        run "$name" &
        running=$(( running + 1 ))
    done
    while (( running > 0 )); do
        wait -n || failed=1
        running=$(( running - 1 ))
    done
    return $failed
}

spiceinit

# line delay of every seed against the nominal line at the model's lock point. Mismatch in the
# line bias moves every stage alike, by up to 18% at ff, so each seed gets its own band and vctrl
# as the loop would, from the model's tables scaled by this ratio.
stage_start=$(date +%s)
line_body "$band" "$vctrl" > nominal.cir
check_line nominal.cir
assemble nominal "line without mismatch, band $band at $vctrl V" probe_control
for seed in "${seeds[@]}"; do
    mkdir -p "seed$seed"
    line_body "$band" "$vctrl" > "seed$seed/probe.cir"
    check_line "seed$seed/probe.cir"
    assemble "seed$seed/probe" "line with mismatch of seed $seed, band $band at $vctrl V" probe_control "$seed"
done
run_all nominal $(printf 'seed%d/probe ' "${seeds[@]}")
echo "probe_seconds = $(( $(date +%s) - stage_start ))"

# before calibration, every trim line at mid-code
stage_start=$(date +%s)
mid=(16 16 16 16 16 16 16 16)
for seed in "${seeds[@]}"; do
    $tool lock-point --params model/model.params --probe "seed$seed/probe.log" --nominal nominal.log \
        --period "$period" > "seed$seed/lock.txt"
    read -r seed_band seed_vctrl scale < "seed$seed/lock.txt"
    body "$seed_band" "$seed_vctrl" "${mid[@]}" > "seed$seed/before.cir"
    check_codes "seed$seed/before.cir" "${mid[@]}"
    assemble "seed$seed/before" "line, trims, combiner and buffer with mismatch of seed $seed, trims at mid-code" \
        edges_control "$seed"
done
run_all $(printf 'seed%d/before ' "${seeds[@]}")
echo "before_seconds = $(( $(date +%s) - stage_start ))"
echo "varied_devices = $(sed -n 's/^varied_devices //p' seed1/before.vary.log)"

# the model calibrates on this seed's edge offsets, then the deck runs again with its codes. A
# calibration that ends with a code at 0 or 31 leaves no codes, and that seed has no second run.
stage_start=$(date +%s)
calibrated=()
for seed in "${seeds[@]}"; do
    $tool params --seed "$seed" --edges "seed$seed/before.log" --params model/model.params --out "seed$seed/model.params"
    rm -f "seed$seed/codes.txt"
    if ! "$model" "seed$seed/model.params" calibrate --rate 1.25 --out "seed$seed/codes.txt" > "seed$seed/calibrate.log" 2>&1; then
        grep -q "did not end locked and calibrated" "seed$seed/calibrate.log" \
            || { echo "the model failed on seed $seed:" >&2; cat "seed$seed/calibrate.log" >&2; exit 1; }
        rm -f "seed$seed/codes.txt"
        continue
    fi
    read -r -a codes <<< "$(sed -n 's/^codes = //p' "seed$seed/codes.txt")"
    [ "${#codes[@]}" -eq 8 ] || { echo "seed$seed/codes.txt does not hold eight codes" >&2; exit 1; }
    [ "$part" = line ] || continue
    read -r seed_band seed_vctrl scale < "seed$seed/lock.txt"
    body "$seed_band" "$seed_vctrl" "${codes[@]}" > "seed$seed/after.cir"
    check_codes "seed$seed/after.cir" "${codes[@]}"
    assemble "seed$seed/after" "line, trims, combiner and buffer with mismatch of seed $seed, codes from the model" \
        edges_control "$seed"
    calibrated+=("seed$seed/after")
done
if (( ${#calibrated[@]} )); then
    run_all "${calibrated[@]}"
fi
echo "after_seconds = $(( $(date +%s) - stage_start ))"

# the calibrated codes with every rise code one step off, in the sign pattern that the trim table
# predicts to be the worst, since the law settles to a dither of one step on each rise code
stage_start=$(date +%s)
dithered=()
for seed in "${seeds[@]}"; do
    [ "$part" = line ] && [ -f "seed$seed/codes.txt" ] || continue
    $tool dither --directory . --seed "$seed" --period "$period" --out "seed$seed/dither.txt"
    read -r -a codes <<< "$(sed -n 's/^codes = //p' "seed$seed/dither.txt")"
    read -r seed_band seed_vctrl scale < "seed$seed/lock.txt"
    body "$seed_band" "$seed_vctrl" "${codes[@]}" > "seed$seed/dither.cir"
    check_codes "seed$seed/dither.cir" "${codes[@]}"
    assemble "seed$seed/dither" "line, trims, combiner and buffer with mismatch of seed $seed, dithered codes" \
        edges_control "$seed"
    dithered+=("seed$seed/dither")
done
if (( ${#dithered[@]} )); then
    run_all "${dithered[@]}"
fi
echo "dither_seconds = $(( $(date +%s) - stage_start ))"

# The detector part then runs, at ss, each seed's output buffer and whole detector on that seed's
# combined clock at mid-code, replayed from its first deck. Each seed starts from its own resting
# levels, because the 2 pF bias capacitor settles over tens of ns and a drift of the bias between the
# two frames of a slot reads as an offset. One deck runs zero calibration with the logic's search,
# and a second one takes the code that it found and decides the four cycles and four duty phases.
detector_flags=()
if [ "$part" = detector ]; then
    stage_start=$(date +%s)
    range_code=$(python3 -c "import sys; sys.path.insert(0, '$root/benches'); import detector; print(detector.RANGES[5e9, 'ss'])")
    for seed in "${seeds[@]}"; do
        $tool rest-deck --range "$range_code" --out "seed$seed/rest"
        assemble "seed$seed/rest" "bias and integrator at rest with mismatch of seed $seed" detector_control "$seed"
    done
    run_all $(printf 'seed%d/rest ' "${seeds[@]}")
    for seed in "${seeds[@]}"; do
        $tool detector-deck --directory . --seed "$seed" --period "$period" --vdd "$vdd" --range "$range_code" \
            --rest "seed$seed/rest.log" --out "seed$seed/zero"
        assemble "seed$seed/zero" "output buffer and detector with mismatch of seed $seed, zero calibration" \
            detector_control "$seed"
    done
    run_all $(printf 'seed%d/zero ' "${seeds[@]}")
    for seed in "${seeds[@]}"; do
        $tool detector-deck --directory . --seed "$seed" --period "$period" --vdd "$vdd" --range "$range_code" \
            --rest "seed$seed/rest.log" --zero "seed$seed/zero.log" --out "seed$seed/decisions"
        assemble "seed$seed/decisions" "output buffer and detector with mismatch of seed $seed, decisions at mid-code" \
            detector_control "$seed"
    done
    run_all $(printf 'seed%d/decisions ' "${seeds[@]}")
    echo "detector_seconds = $(( $(date +%s) - stage_start ))"
    detector_flags=(--detector-vdd "$vdd")
fi

$tool summary --directory . --period "$period" --seeds "${seeds[@]}" "${detector_flags[@]}"
echo "run_seconds = $(( $(date +%s) - start ))"
echo "cpu_seconds = $(cpu_seconds)"
