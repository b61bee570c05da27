#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/common.sh"
here=$root/benches/trim_step
measure="python3 $here/measure.py"
trim_line=${TRIM_LINE:-}
if [ -n "$trim_line" ]; then
    trim_line=$(realpath "$trim_line")
fi
cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD
half=$(python3 -c "print($vdd / 2)")
period=800e-12

# band that the search keeps at 1.25 GHz, and the vctrl of its lock point
case "$SIGNOFF_CORNER" in
    tt) band=4; vctrl=0.4150 ;;
    ss) band=1; vctrl=0.3170 ;;
    ff) band=8; vctrl=0.4115 ;;
    *) echo "no band for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac
lock_limit_ps=10

# clock_tree rises near 4.5, 7.7, 10.9 and 14.1 ns and the codes toggle after each. The held windows
# start 1.6 ns after a rise, when every line has taken the new code, and the stepping window covers
# the changes after 7.7 and 10.9 ns. Slow nodes of the line still move the output cycles by about
# 0.03 ps/ns at ss there, which is small against the step.
held_starts="9.3e-9 12.5e-9"
held_periods=2
start=7.3e-9
logic_cycles=2
stop=14.6n

spiceinit

# trim line under design in place of the one in the netlist
netlist=$SIGNOFF_NETLIST
if [ -n "$trim_line" ]; then
    netlist=$SIGNOFF_DIR/cells_trim_line.spice
    awk '/^\.subckt trim_line /{ skip = 1 } !skip { print } /^\.ends trim_line/{ skip = 0 }' "$SIGNOFF_NETLIST" > "$netlist"
    if grep -qi "subckt trim_line" "$netlist" || ! grep -qi "^\.subckt trim_line " "$trim_line"; then
        echo "cannot put $trim_line in place of the trim_line of $SIGNOFF_NETLIST" >&2
        exit 1
    fi
    cat "$trim_line" >> "$netlist"
    echo "trim line from $trim_line" >&2
fi

trims=""
for line in 1 2 3 4 5 6 7 8; do
    trims="${trims}Xtrim$line tap$line edge$line code4 code3 code2 code1 code0 vdd 0 trim_line\n"
done
waves="v(code4) v(code3) v(code2) v(code1) v(code0)"
for line in 1 2 3 4 5 6 7 8; do
    waves="$waves v(tap$line) v(xtrim$line.enable)"
done
{
    echo "trim code steps at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $netlist"
    echo ".include $root/circuits/delay_line.sp"
    sed -e "s/@BAND@/$(bits "$band" 4)/" -e "s/@VCTRL@/$vctrl/" -e "s/@TRIMS@/${trims%\\n}/" "$here/line.cir"
    cat "$here/output.cir" "$here/codes.cir"
    echo ".control"
    echo "save v(clock) v(refs) v(fb) $waves"
    echo "tran 1p $stop 0 1p uic"
    echo "meas tran reference1 when v(refs)=$half rise=1 td=${held_starts%% *}"
    echo "let after = reference1 + $period / 2"
    echo "meas tran feedback1 when v(fb)=$half rise=1 td=\$&after"
    echo "meas tran reference2 when v(refs)=$half rise=1 td=\$&after"
    echo "let after = reference2 + $period / 2"
    echo "meas tran feedback2 when v(fb)=$half rise=1 td=\$&after"
    echo "echo lock \$&reference1 \$&feedback1 \$&reference2 \$&feedback2"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata step.txt v(clock)"
    echo "linearize $waves"
    echo "wrdata codes.txt $waves"
    echo "echo done"
    echo ".endc"
    echo ".end"
} > step.sp

# ASAP7 runs can abort with exit code 0 and a failed meas keeps its old value, so the deck ends on
# an echo of done and any error voids the bench
rm -f step.txt codes.txt
TIMEFORMAT="%U %S"
{ time ngspice -b step.sp > step.log 2> step.err || true; } 2> step.cpu
if grep -qi "error\|too small\|aborted\|failed!" step.log step.err || ! grep -q "^done$" step.log; then
    echo "ngspice did not finish step cleanly, see $SIGNOFF_DIR/step.log and step.err" >&2
    exit 1
fi
echo "step_cpu_seconds = $(awk '{ printf "%.0f", $1 + $2 }' step.cpu)"

lock_error=$($measure lock-error step.log --period "$period")
echo "lock_error_ps = $(awk -v error="$lock_error" 'BEGIN { printf "%.3g", error * 1e12 }')"
if awk -v error="$lock_error" -v limit="$lock_limit_ps" 'BEGIN { exit !(error * 1e12 > limit || error * 1e12 < -limit) }'; then
    echo "the line is more than $lock_limit_ps ps from lock at vctrl $vctrl, so its preset for $SIGNOFF_CORNER is out of date" >&2
    exit 1
fi

$measure moves step.txt --codes codes.txt --vdd "$vdd" --period "$period" --held "$held_starts" \
    --held-periods "$held_periods" --start "$start" --logic-cycles "$logic_cycles" --settle 0.1e-12
