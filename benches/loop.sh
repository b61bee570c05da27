#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/common.sh"
measure="$root/build/bin/measure"
model="$root/build/bin/model"
for program in "$measure" "$model"; do
    [ -x "$program" ] || { echo "no $program: run make first" >&2; exit 1; }
done
cd "$SIGNOFF_DIR"
start=$(date +%s)

# preset band and a vctrl 60 to 65 ps from lock at 1.25 GHz (lock near 0.40, 0.30 and 0.40 V, slow at tt
# and ff, fast at ss, where the slow side lies under the control window), and
# the trim codes the model last calibrated at 1.25 GHz
case "$SIGNOFF_CORNER" in
    tt) band=4; vctrl=0.350; stop=44n; preset_codes="21 18 15 16 16 14 10 15" ;;
    ss) band=1; vctrl=0.399; stop=50n; preset_codes="20 17 15 16 16 14 12 15" ;;
    ff) band=8; vctrl=0.349; stop=32n; preset_codes="22 18 17 17 17 13 10 14" ;;
    *) echo "no preset for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac
stop=${LOOP_STOP:-$stop}

# loop.sp with CODES on the trim lines, two taps a line of tie cells
write_deck() {
    local codes=($1) code_lines="" tap
    for tap in 0 2 4 6; do
        code_lines="$code_lines+ $(bits "${codes[tap]}" 5) $(bits "${codes[tap + 1]}" 5)\n"
    done
    {
        echo "sendclock closed loop at $SIGNOFF_CORNER"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/circuits/delay_line.sp"
        echo ".include $root/circuits/sendclock_core.sp"
        sed -e "s/@BAND@/$(bits "$band" 4)/" -e "s/@VCTRL@/$vctrl/" -e "s/@STOP@/$stop/" \
            -e "s/@CODES@/${code_lines%\\n}/" "$root/benches/loop.cir"
    } > loop.sp
    [ "$(grep -c '^+ \(high\|low\)\( \(high\|low\)\)\{9\}$' loop.sp)" -eq 4 ] && ! grep -q '@' loop.sp \
        || { echo "loop.sp was not assembled" >&2; return 1; }
}

transistor_loop() {
    local begin status=0
    begin=$(date +%s)
    ngspice -b loop.sp > loop.log 2>&1 &
    echo $! > loop.pid
    wait $! || status=$?
    echo $(( $(date +%s) - begin )) > loop.seconds
    return $status
}

stop_loop() {
    if [ -n "${loop_job:-}" ] && [ -s loop.pid ]; then
        kill "$(cat loop.pid)" 2> /dev/null || true
        wait "$loop_job" 2> /dev/null || true
    fi
}

# The transistor loop starts on the preset codes beside the block measurements and the model, so
# the bench takes the time of the loop alone. Codes that differ from the model's own stop it, and it
# runs again on the model's codes after the model.
spiceinit
rm -f loop.pid loop.seconds loop.log loop.txt
write_deck "$preset_codes"
transistor_loop & loop_job=$!
trap stop_loop EXIT
trap 'exit 1' TERM INT HUP

model_bench
"$model" model/model.params calibrate --rate 1.25 --out codes.txt > calibrate.log 2>&1 \
    || { cat calibrate.log >&2; exit 1; }
read -r -a codes <<< "$(sed -n 's/^codes = //p' codes.txt)"
[ "${#codes[@]}" -eq 8 ] || { echo "codes.txt does not hold eight codes" >&2; exit 1; }
echo "model_seconds = $(( $(date +%s) - start ))"

loop_status=0
if [ "${codes[*]}" = "$preset_codes" ]; then
    wait "$loop_job" || loop_status=$?
    echo "preset_codes_used = 1"
else
    stop_loop
    echo "note: the model's codes ${codes[*]} are not the preset $preset_codes at $SIGNOFF_CORNER, so the" \
        "loop ran again on the model's codes after the model; with them as the preset it runs beside the model"
    echo "preset_codes_used = 0"
    write_deck "${codes[*]}"
    rm -f loop.pid loop.seconds
    transistor_loop & loop_job=$!
    wait "$loop_job" || loop_status=$?
fi
loop_job=""
trap - EXIT TERM INT HUP
(( loop_status == 0 )) || { tail -20 loop.log >&2; exit 1; }
echo "loop_seconds = $(cat loop.seconds)"
grep -q "Simulation executed\|No. of Data Rows" loop.log || { echo "ngspice did not finish; see $SIGNOFF_DIR/loop.log" >&2; exit 1; }
grep -qi "^error\|timestep too small" loop.log && { echo "ngspice reported an error; see $SIGNOFF_DIR/loop.log" >&2; exit 1; }

"$measure" loop loop.txt --ref 'v(xcore.refs)' --fb 'v(xcore.fb)' --out 'v(clk_out)' --supply 'i(vcore)' --vdd "$SIGNOFF_VDD"

# power of each supply group of the core, over the same cycles
for group in line pump trims output control detector; do
    power=$("$measure" loop loop.txt --ref 'v(xcore.refs)' --fb 'v(xcore.fb)' --out 'v(clk_out)' \
        --supply "i(v.xcore.vmeter_$group)" --vdd "$SIGNOFF_VDD" | sed -n 's/^power_mw = //p')
    [ -n "$power" ] || { echo "no power figure for the $group supply" >&2; exit 1; }
    echo "power_${group}_mw = $power"
done
"$measure" phase loop.txt --ref 'v(xcore.refs)' --fb 'v(xcore.fb)' --vdd "$SIGNOFF_VDD" > phase.txt

# the model from the same preset; its reference starts at 0 and the deck's at 1 ns, and its pfd
# is enabled at the deck's 3.9 ns
"$model" model/model.params step --rate 1.25 --band "$band" --vctrl "$vctrl" --enable 2.9 \
    --length "$(( ${stop%n} + 20 ))" --out step_model.txt > step.log 2>&1 || { cat step.log >&2; exit 1; }
awk '{ printf "%s %.9e %s\n", $1, $2 + 1e-9, $3 }' step_model.txt > step_shifted.txt
"$measure" compare phase.txt --model step_shifted.txt --enable 3.9 --model-end "$(( ${stop%n} + 21 ))"

echo "model_band = $(sed -n 's/^band = //p' codes.txt)"
for tap in 1 2 3 4 5 6 7 8; do
    echo "code_tap$tap = ${codes[tap - 1]}"
done
echo "run_seconds = $(( $(date +%s) - start ))"
echo "cpu_seconds = $(cpu_seconds)"
