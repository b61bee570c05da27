#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
measure="$root/build/bin/measure"
[ -x "$measure" ] || { echo "no $measure: run make first" >&2; exit 1; }
cd "$SIGNOFF_DIR"

# preset of the locked state at this corner
case "$SIGNOFF_CORNER" in
    tt) band="low low high high"; vctrl=0.30; stop=38n ;;
    ss) band="low low low high"; vctrl=0.35; stop=44n ;;
    ff) band="low high high high"; vctrl=0.265; stop=32n ;;
    *) echo "no preset for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac
stop=${LOOP_STOP:-$stop}

printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
{
    echo "sendclock closed loop at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/delay_line.sp"
    echo ".include $root/circuits/sendclock_core.sp"
    sed -e "s/@BAND@/$band/" -e "s/@VCTRL@/$vctrl/" -e "s/@STOP@/$stop/" "$root/benches/loop.cir"
} > loop.sp

start=$(date +%s)
ngspice -b loop.sp > loop.log 2>&1 || { tail -20 loop.log >&2; exit 1; }
echo "run_seconds = $(( $(date +%s) - start ))"
grep -q "Simulation executed\|No. of Data Rows" loop.log || { echo "ngspice did not finish; see $SIGNOFF_DIR/loop.log" >&2; exit 1; }
grep -qi "^error\|timestep too small" loop.log && { echo "ngspice reported an error; see $SIGNOFF_DIR/loop.log" >&2; exit 1; }

"$measure" loop loop.txt --ref 'v(xcore.refs)' --fb 'v(xcore.fb)' --out 'v(clk_out)' --supply 'i(vcore)' --vdd "$SIGNOFF_VDD"
"$measure" phase loop.txt --ref 'v(xcore.refs)' --fb 'v(xcore.fb)' --vdd "$SIGNOFF_VDD" > phase.txt
