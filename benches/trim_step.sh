#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/common.sh"
here=$root/benches/trim_step
measure="python3 $here/measure.py"
cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD
lock_limit_ps=10

# band and vctrl of the lock point at each rate. The 875 MHz points come from runs of the line with
# its trim lines alone, within 2 ps of lock.
lock_point() {
    case "$SIGNOFF_CORNER $1" in
        "ss 1250") echo "1 0.3170" ;;
        "ff 1250") echo "8 0.4115" ;;
        "ss 875") echo "4 0.3050" ;;
        "ff 875") echo "15 0.4300" ;;
        *) echo "no lock point for corner $SIGNOFF_CORNER at $1 MHz" >&2; return 1 ;;
    esac
}

# Each change takes three logic cycles of the protocol, so a rate's run holds few of them. Apply's
# arrival after its logic edge starts at the logic's shortest delay and the changes spread it evenly
# over one tap spacing. The slower rate starts half a step later, so that the two rates place it at
# distinct fractions of a tap spacing.
rates=${TRIM_STEP_RATES:-"1250 875"}
changes=${TRIM_STEP_CHANGES:-2}
arrivals=${TRIM_STEP_ARRIVALS:-$changes}
# the largest time steps that keep the static 15 to 16 output steps within 0.014 ps of a 1 ps run;
# at ff a 3 or 4 ps step moves them by up to 0.2 ps
case "$SIGNOFF_CORNER" in
    ss) max_step=4p ;;
    ff) max_step=2p ;;
    *) max_step=1p ;;
esac
max_step=${TRIM_STEP_MAX_STEP:-$max_step}
logic_delay=65e-12

spiceinit

total_cpu=0
worst_move=0
least_cycles=1000
for rate in $rates; do
    point=$(lock_point "$rate")
    read -r band vctrl <<< "$point"
    read -r period start high spread first_arrival <<< "$(python3 -c "
p = 1e-6 / $rate
offset = 0.5 if $rate < 1000 else 0
print('%.8g %.6g %.6g %.6g %.6g' % (p, p / 2, p / 2 - 20e-12, p / 8, $logic_delay + offset * p / 8 / $arrivals))")"
    stop=$(python3 "$here/protocol.py" --period "$period" --changes "$changes" --first-arrival "$first_arrival" \
        --spread "$spread" --arrivals "$arrivals" --deck ports$rate.cir)

    trims=""
    waves="v(code4) v(code3) v(code2) v(code1) v(code0) v(apply)"
    for line in 1 2 3 4 5 6 7 8; do
        held="held${line}c4 held${line}c3 held${line}c2 held${line}c1 held${line}c0"
        trims="${trims}Xregister$line edge$line apply rstb code4 code3 code2 code1 code0 $held vdd 0 trim_register\n"
        trims="${trims}Xtrim$line tap$line edge$line $held vdd 0 trim_line\n"
        waves="$waves v(tap$line) v(edge$line)"
        for bit in 4 3 2 1 0; do
            waves="$waves v(held${line}c$bit)"
        done
    done
    {
        echo "trim code steps through the registers at $SIGNOFF_CORNER and $rate MHz"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/circuits/delay_line.sp"
        sed -e "s/@BAND@/$(bits "$band" 4)/" -e "s/@VCTRL@/$vctrl/" -e "s/@TRIMS@/${trims%\\n}/" \
            -e "s/@START@/$start/" -e "s/@HIGH@/$high/" -e "s/@PERIOD@/$period/" "$here/line.cir"
        cat "$here/output.cir"
        cat "$here/ports.cir" ports$rate.cir
        echo ".control"
        echo "save v(clock) v(refs) v(fb) $waves"
        echo "tran 1p $stop 0 $max_step uic"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "wrdata step.txt v(clock) v(refs) v(fb)"
        echo "linearize $waves"
        echo "wrdata codes.txt $waves"
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > step$rate.sp

    # ASAP7 runs can abort with exit code 0, so the deck ends on an echo of done and any error voids
    # the bench
    rm -f step.txt codes.txt
    TIMEFORMAT="%U %S"
    { time ngspice -b step$rate.sp > step$rate.log 2> step$rate.err || true; } 2> step$rate.cpu
    if grep -qi "error\|too small\|aborted\|failed!" step$rate.log step$rate.err || ! grep -q "^done$" step$rate.log; then
        echo "ngspice did not finish step$rate cleanly, see $SIGNOFF_DIR/step$rate.log and step$rate.err" >&2
        exit 1
    fi
    mv step.txt step$rate.txt
    mv codes.txt codes$rate.txt
    cpu=$(awk '{ printf "%.0f", $1 + $2 }' step$rate.cpu)
    total_cpu=$((total_cpu + cpu))
    echo "step_cpu_seconds_$rate = $cpu"

    $measure registers step$rate.txt --codes codes$rate.txt --vdd "$vdd" --period "$period" \
        --lock-limit "$lock_limit_ps" > figures$rate.txt
    sed "s/^\([a-z_]*\) = /\1_$rate = /" figures$rate.txt
    move=$(sed -n 's/^move_max_steps = //p' figures$rate.txt)
    cycles=$(sed -n 's/^logic_cycles = //p' figures$rate.txt)
    worst_move=$(python3 -c "print(max($worst_move, $move))")
    least_cycles=$(python3 -c "print(min($least_cycles, $cycles))")
done

echo "step_cpu_seconds = $total_cpu"
echo "move_max_steps = $worst_move"
echo "logic_cycles = $least_cycles"
