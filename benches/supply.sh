#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/common.sh"
tool="python3 $root/benches/supply/supply.py"
cd "$SIGNOFF_DIR"
start=$(date +%s)

period=800e-12
vdd=$SIGNOFF_VDD

# 10 mV peak-to-peak at 50 MHz. The pump is enabled once both sensed edges run, and the window starts a
# little over two loop time constants later. At tt it holds two ripple periods, the second compared
# whole with the first. At ss and ff it holds one and a quarter, which shortens the deck by 15 ns, and
# only a quarter period shows that the loop has settled.
ripple_amplitude=5m
ripple_hz=50e6
enable=2.2e-9
case "$SIGNOFF_CORNER" in
    tt) settle=12e-9; compared=1 ;;
    ss) settle=20e-9; compared=0.25 ;;
    ff) settle=10e-9; compared=0.25 ;;
    *) echo "no settling time for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac
window=$(python3 -c "print('%g' % ((1 + $compared) / $ripple_hz))")
stop=$(python3 -c "print('%gn' % (($settle + $window) * 1e9 + 0.2))")

# line, pump and pfd measurements at this corner, the loop part of the model bench
model_bench loop
echo "model_seconds = $(( $(date +%s) - start ))"

# lock point from the model bench's line table. The trims sit at mid-code: the figure takes out a fixed
# offset at each of the four edge positions, so the static codes do not enter it.
lock=$(python3 "$root/benches/model/params.py" lock-point --directory model --vdd "$vdd" --period "$period")
read -r band vctrl <<< "$lock"
trims=""
for tap in 1 2 3 4 5 6 7 8; do
    trims="${trims}Xtrim$tap tap$tap edge$tap $(bits 16 5) vdd 0 trim_line\n"
    trims="${trims}Nregister_clock${tap}n register_clock$tap edge$tap 0 0 nmos_rvt nfin=1\n"
    trims="${trims}Nregister_clock${tap}p register_clock$tap edge$tap vdd vdd pmos_rvt nfin=1\n"
    trims="${trims}Cregister_clock$tap register_clock$tap 0 {cwire}\n"
done

spiceinit

# deck NAME AMPLITUDE ENABLE VCTRL STOP
deck() {
    $tool pump --params model/model.params --period "$period" --enable "$3" > "$1.pump"
    {
        echo "line, trims, combiner and buffer with a fitted pump, supply ripple amplitude $2, at $SIGNOFF_CORNER"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/circuits/delay_line.sp"
        sed -e "s/@BAND@/$(bits "$band" 4)/" -e "s/@VCTRL@/$4/" -e "s/@STOP@/$5/" -e "s/@NAME@/$1/" \
            -e "s/@AMPLITUDE@/$2/" -e "s/@FREQUENCY@/$ripple_hz/" -e "s/@TRIMS@/${trims%\\n}/" \
            -e "/@PUMP@/{r $1.pump" -e "d}" "$root/benches/supply/loop.cir"
    } > "$1.sp"
    [ "$(grep -c '^Xtrim' "$1.sp")" -eq 8 ] && grep -q '^Bpump' "$1.sp" && ! grep -q '@' "$1.sp" \
        || { echo "$1.sp was not assembled" >&2; exit 1; }
}

run() {
    local begin
    begin=$(date +%s)
    spice_run "$1" || exit 1
    echo "${1}_seconds = $(( $(date +%s) - begin ))"
}

# The line here carries wire loads on its taps and sensed edges, which the model bench's table does
# not, so it sits about 20 ps slow at the table's lock point at tt. Two launches without ripple or
# pump give its own error, and the table's slope moves the start to its own lock point.
deck probe 0 1 "$vctrl" 3.1n
run probe
start_point=$($tool start probe.txt --params model/model.params --band "$band" --vctrl "$vctrl" --vdd "$vdd" \
    --period "$period")
read -r probe_error start_vctrl <<< "$start_point"

deck supply "$ripple_amplitude" "$enable" "$start_vctrl" "$stop"
run supply

$tool jitter supply.txt --vdd "$vdd" --period "$period" --start "$settle" --window "$window" --ripple-hz "$ripple_hz" \
    --compared "$compared"
echo "lock_band = $band"
echo "table_vctrl_v = $vctrl"
echo "probe_error_ps = $probe_error"
echo "start_vctrl_v = $start_vctrl"
echo "note: schematic line, trims, combiner and buffer with 10 mV peak-to-peak of 50 MHz ripple on their supply;" \
    "the pfd, pump and integrating capacitor are one behavioural source on vctrl fitted to the model bench at" \
    "$SIGNOFF_CORNER without its own supply sensitivity, and the trim codes are tie cells at mid-code"
echo "note: jitter is the spread of clk_out rising edges in $(python3 -c "print('%g' % ($settle * 1e9))") to" \
    "$(python3 -c "print('%g' % (($settle + $window) * 1e9))") ns about a grid of one mean period with a fixed" \
    "offset at each of the four edge positions, which are static period errors and not supply jitter"
if [ "$compared" != 1 ]; then
    echo "note: estimate over one and a quarter ripple periods at $SIGNOFF_CORNER, with a quarter period compared" \
        "with the one before to show settling (tt compares a whole period)"
fi
echo "run_seconds = $(( $(date +%s) - start ))"
echo "cpu_seconds = $(cpu_seconds)"
