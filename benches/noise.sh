#!/usr/bin/env bash
# the random jitter here is an estimate: devices are silent in a transient, so charge kicks give each
# node's impulse sensitivity, .noise at the bias points of a period gives the device noise, and
# benches/noise/noise.py combines them with the loop
set -euo pipefail
source "$(dirname "$0")/common.sh"
here=$root/benches/noise
params="python3 $root/benches/model/params.py"
noise="python3 $here/noise.py"
start=$(date +%s)
cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD
half=$(python3 -c "print($vdd / 2)")
period=800e-12

title() {
    echo "$1 at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
}

# line delay in every band, hold levels and the pfd reset pulse from the loop part of the model bench
model_bench loop
echo "model_seconds = $(( $(date +%s) - start ))"
spiceinit
point=$($params lock-point --directory model --vdd "$vdd" --period "$period")
read -r band search_vctrl <<< "$point"
echo "band = $band"

# line, trims at mid-code, combiner and buffer with vctrl on the idle pump's capacitor
deck() {
    local name=$1 level=$2 stop=$3
    shift 3
    {
        title "$name: line, trims, combiner and buffer at band $band and $level V"
        echo ".include $root/circuits/delay_line.sp"
        sed -e "s/@BAND@/$(bits "$band" 4)/" -e "s/@VCTRL@/$level/" "$here/line.cir"
        [ "$name" = kicked ] && cat kicks.cir
        echo ".options method=trap klu abstol=1e-10"
        echo ".control"
        echo "save $*"
        echo "tran 1p $stop 0 1p"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "wrdata $name.txt $*"
        if [ "$name" = lock ]; then
            echo "meas tran refs_edge when v(refs)=$half rise=1"
            echo "meas tran fb_edge when v(fb)=$half rise=1"
            echo "echo lock \$&refs_edge \$&fb_edge"
        fi
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# the first launch at the sweep's lock point puts vctrl where the whole line runs one period
deck lock "$search_vctrl" 1300p "v(refs) v(fb)"
spice_run lock
vctrl=$($noise retarget --directory model --vdd "$vdd" --period "$period" --band "$band" --vctrl "$search_vctrl" \
    --lock-log lock.log)
echo "lock_vctrl_v = $vctrl"

# clean run: launches 0 to 14, the last one's edges done 1150 ps after its reference edge
stop=$(python3 -c "print('%.0fp' % (50 + 14 * $period * 1e12 + 1150))")
saved="v(ref) v(line_in) v(copy) v(xline.tap0) v(xline.copy_tap) v(xline.xsense_copy.middle) v(refs) v(fb)"
saved="$saved v(clock) v(combined) v(xbuffer.shared) v(vctrl) v(xline.vbn) v(xline.vbp) v(icp)"
for n in 1 2 3 4 5 6 7 8; do
    saved="$saved v(tap$n) v(xtrim$n.mid) v(edge$n)"
done
for n in 0 1 2 3; do
    saved="$saved v(xcombiner.set$n) v(xcombiner.clear$n) v(xcombiner.risedelay${n}c) v(xcombiner.falldelay${n}c)"
done
deck clean "$vctrl" "$stop" "$saved"
clean_start=$(date +%s)
spice_run clean
echo "clean_seconds = $(( $(date +%s) - clean_start ))"

$noise plan --clean clean.txt --vdd "$vdd" --period "$period" --band "$band" \
    --title "device noise at the bias points of the lock point" --sources kicks.cir --noise-prefix noise_ \
    --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" --out plan.json

# kicked run beside the .noise decks, which take turns on the second process
deck kicked "$vctrl" "$stop" "v(refs) v(fb) v(clock)"
kicked_start=$(date +%s)
spice_run kicked & kicked_job=$!
failed=0
for file in noise_*.sp; do
    spice_run "${file%.sp}" || failed=1
done
wait "$kicked_job" || failed=1
(( failed == 0 )) || exit 1
echo "kicked_seconds = $(( $(date +%s) - kicked_start ))"

$noise combine --plan plan.json --kicked kicked.txt --noise noise_*.log --pfd model/pfd.log --vdd "$vdd" \
    --table phase_noise.txt
echo "note: rj_ps is an estimate from the impulse sensitivity of kicked nodes and .noise at their bias points (schematic), not the jitter of a transient"
echo "note: not included: the reference's own noise, the pfd, the detector, the logic, the tie cells of the static codes, and the aliased white noise of the bias nodes"
echo "run_seconds = $(( $(date +%s) - start ))"
echo "cpu_seconds = $(cpu_seconds)"
