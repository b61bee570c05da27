#!/usr/bin/env bash
# the random jitter here is an estimate: devices are silent in a transient, so charge kicks give each
# node's impulse sensitivity, .noise at the bias points of a period gives the device noise, and
# benches/noise/noise.py combines them with the loop
set -euo pipefail
root=$(pwd)
here=$root/benches/noise
model=$root/benches/model
params="python3 $model/params.py"
noise="python3 $here/noise.py"
start=$(date +%s)
cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD
half=$(python3 -c "print($vdd / 2)")
period=800e-12

printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

# children's user and system time of this shell, waited-for grandchildren included
cpu_seconds() {
    local stat
    read -r -a stat < "/proc/$$/stat"
    echo $(( (stat[15] + stat[16]) / $(getconf CLK_TCK) ))
}

title() {
    echo "$1 at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
}

bits() {
    local value=$1 width=$2 words="" bit
    for (( bit = width - 1; bit >= 0; bit-- )); do
        if (( value >> bit & 1 )); then words="$words high"; else words="$words low"; fi
    done
    echo "${words# }"
}

# ASAP7 runs can abort with exit code 0, and a failed meas keeps its old value, so every deck
# ends on an echo of done and any error or failed measure voids the bench
run() {
    ngspice -b "$1.sp" > "$1.log" 2> "$1.err" || true
    if grep -qi "error\|too small\|aborted\|failed!" "$1.log" "$1.err" || ! grep -q "^done$" "$1.log"; then
        echo "ngspice did not finish $1 cleanly, see $SIGNOFF_DIR/$1.log and $1.err" >&2
        return 1
    fi
}

# two runs at a time
run_pair() {
    local failed=0 first
    run "$1" &
    first=$!
    run "$2" || failed=1
    wait "$first" || failed=1
    return $failed
}

# line delay in every band and the hold levels, as the model bench measures them
{
    title "line probe, band 15 at vctrl 0"
    cat "$model/chain.cir"
    echo "Vband3 band_source3 0 0"
    echo "Vband2 band_source2 0 0"
    echo "Vband1 band_source1 0 0"
    echo "Vband0 band_source0 0 0"
    echo "Vctrl vctrl 0 0"
    echo "Vsource source 0 pwl(0 {vdd} 1000p {vdd} 1020p 0)"
    echo ".control"
    echo "save v(driven) v(first) v(second)"
    echo "tran 1p 4000p 0 5p uic"
    echo "meas tran fall trig v(driven) val=$half td=900p rise=1 targ v(first) val=$half td=900p fall=1"
    echo "meas tran rise trig v(first) val=$half td=900p fall=1 targ v(second) val=$half td=900p rise=1"
    echo "echo probe \$&fall \$&rise"
    echo "echo done"
    echo ".endc"
    echo ".end"
} > probe.sp
run probe

$params schedule --probe probe.log --vdd "$vdd" --half "$half" --step 10p \
    --sources sweep_sources.cir --measures sweep_measures.txt
{
    title "line delay against vctrl in every band"
    cat "$model/chain.cir"
    cat sweep_sources.cir
    echo ".control"
    echo "save v(driven) v(first) v(second)"
    cat sweep_measures.txt
    echo "echo done"
    echo ".endc"
    echo ".end"
} > sweep.sp

{
    title "hold steps"
    cat "$model/hold.cir"
    echo ".control"
    echo "tran 10p 180n 0 50p uic"
    echo "wrdata hold_wave.txt v(vctrl)"
    echo "echo done"
    echo ".endc"
    echo ".end"
} > hold.sp

# pfd reset pulse, which sets how long both pump branches conduct at lock
{
    title "pfd reset pulse"
    cat "$model/pfd.cir"
    echo ".control"
    echo "tran 0.2p 1800p 0 1p"
    echo "meas tran up_rise when v(up)=$half rise=1 td=950p"
    echo "meas tran down_rise when v(dn)=$half rise=1 td=950p"
    echo "meas tran up_fall when v(up)=$half fall=1 td=950p"
    echo "meas tran down_fall when v(dn)=$half fall=1 td=950p"
    echo "let reset_pulse = min(up_fall, down_fall) - max(up_rise, down_rise)"
    echo "meas tran charge integ i(vmeter) from=950p to=1750p"
    echo "echo pfd \$&reset_pulse \$&charge"
    echo "echo done"
    echo ".endc"
    echo ".end"
} > pfd.sp

run_pair sweep hold
run pfd
point=$($params lock-point --directory . --vdd "$vdd" --period "$period")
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
run lock
vctrl=$($noise retarget --directory . --vdd "$vdd" --period "$period" --band "$band" --vctrl "$search_vctrl" \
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
run clean
echo "clean_seconds = $(( $(date +%s) - clean_start ))"

$noise plan --clean clean.txt --vdd "$vdd" --period "$period" --band "$band" \
    --title "device noise at the bias points of the lock point" --sources kicks.cir --noise-prefix noise_ \
    --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" --out plan.json

# kicked run beside the .noise decks, which take turns on the second process
deck kicked "$vctrl" "$stop" "v(refs) v(fb) v(clock)"
kicked_start=$(date +%s)
run kicked & kicked_job=$!
failed=0
for file in noise_*.sp; do
    run "${file%.sp}" || failed=1
done
wait "$kicked_job" || failed=1
(( failed == 0 )) || exit 1
echo "kicked_seconds = $(( $(date +%s) - kicked_start ))"

$noise combine --plan plan.json --kicked kicked.txt --noise noise_*.log --pfd pfd.log --vdd "$vdd" \
    --table phase_noise.txt
echo "note: rj_ps is an estimate from the impulse sensitivity of kicked nodes and .noise at their bias points (schematic), not the jitter of a transient"
echo "note: not included: the reference's own noise, the pfd, the detector, the logic, the tie cells of the static codes, and the aliased white noise of the bias nodes"
echo "run_seconds = $(( $(date +%s) - start ))"
echo "cpu_seconds = $(cpu_seconds)"
