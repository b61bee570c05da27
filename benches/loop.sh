#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
measure="$root/build/bin/measure"
model="$root/build/bin/model"
for program in "$measure" "$model"; do
    [ -x "$program" ] || { echo "no $program: run make first" >&2; exit 1; }
done
cd "$SIGNOFF_DIR"
start=$(date +%s)

# preset band and a vctrl about 60 ps slow of lock at 1.25 GHz (lock near 0.41, 0.42 and 0.42 V)
case "$SIGNOFF_CORNER" in
    tt) band=4; vctrl=0.354; stop=38n ;;
    ss) band=2; vctrl=0.345; stop=44n ;;
    ff) band=8; vctrl=0.365; stop=32n ;;
    *) echo "no preset for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac
stop=${LOOP_STOP:-$stop}

# block measurements and the model at this corner
mkdir -p model
(cd "$root" && SIGNOFF_DIR="$SIGNOFF_DIR/model" bash benches/model.sh) > model.log 2>&1 \
    || { tail -20 model.log >&2; exit 1; }

# trim codes from the model's calibration at 1.25 GHz
"$model" model/model.params calibrate --rate 1.25 --out codes.txt > calibrate.log 2>&1 \
    || { cat calibrate.log >&2; exit 1; }
read -r -a codes <<< "$(sed -n 's/^codes = //p' codes.txt)"
[ "${#codes[@]}" -eq 8 ] || { echo "codes.txt does not hold eight codes" >&2; exit 1; }

# tie cells for the band and the codes, most significant bit first
bits() {
    local value=$1 width=$2 words="" bit
    for (( bit = width - 1; bit >= 0; bit-- )); do
        if (( value >> bit & 1 )); then words="$words high"; else words="$words low"; fi
    done
    echo "$words"
}
code_lines=""
for tap in 0 2 4 6; do
    code_lines="$code_lines+$(bits "${codes[tap]}" 5)$(bits "${codes[tap + 1]}" 5)\n"
done

printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
{
    echo "sendclock closed loop at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/delay_line.sp"
    echo ".include $root/circuits/sendclock_core.sp"
    sed -e "s/@BAND@/$(bits "$band" 4)/" -e "s/@VCTRL@/$vctrl/" -e "s/@STOP@/$stop/" \
        -e "s/@CODES@/${code_lines%\\n}/" "$root/benches/loop.cir"
} > loop.sp

loop_start=$(date +%s)
ngspice -b loop.sp > loop.log 2>&1 || { tail -20 loop.log >&2; exit 1; }
echo "loop_seconds = $(( $(date +%s) - loop_start ))"
grep -q "Simulation executed\|No. of Data Rows" loop.log || { echo "ngspice did not finish; see $SIGNOFF_DIR/loop.log" >&2; exit 1; }
grep -qi "^error\|timestep too small" loop.log && { echo "ngspice reported an error; see $SIGNOFF_DIR/loop.log" >&2; exit 1; }

"$measure" loop loop.txt --ref 'v(xcore.refs)' --fb 'v(xcore.fb)' --out 'v(clk_out)' --supply 'i(vcore)' --vdd "$SIGNOFF_VDD"
"$measure" phase loop.txt --ref 'v(xcore.refs)' --fb 'v(xcore.fb)' --vdd "$SIGNOFF_VDD" > phase.txt

# the model from the same preset; its reference starts at 0 and the deck's at 1 ns, and its pfd
# is enabled at the deck's 3.9 ns
"$model" model/model.params step --rate 1.25 --band "$band" --vctrl "$vctrl" --enable 2.9 \
    --length "$(( ${stop%n} + 20 ))" --out step_model.txt > step.log 2>&1 || { cat step.log >&2; exit 1; }
awk '{ printf "%s %.9e %s\n", $1, $2 + 1e-9, $3 }' step_model.txt > step_shifted.txt
"$measure" compare phase.txt --model step_shifted.txt

echo "model_band = $(sed -n 's/^band = //p' codes.txt)"
for tap in 1 2 3 4 5 6 7 8; do
    echo "code_tap$tap = ${codes[tap - 1]}"
done
echo "run_seconds = $(( $(date +%s) - start ))"
