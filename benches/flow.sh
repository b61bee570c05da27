#!/usr/bin/env bash
# the flow's make lvs fails as installed, so no layout-versus-schematic check is run here
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
start=$(date +%s)

fail() { echo "flow: $*" >&2; exit 1; }

for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the flow"

# one run folder per signoff configuration, so that two configurations never share one
tag=manual
if [[ ${SIGNOFF_DIR:-} =~ build/signoff/([^/]+)/ ]]; then
    tag=${BASH_REMATCH[1]}
fi
work=$root/build/flow/$tag
rm -rf "$work"
mkdir -p "$work/sta"

# a make above this one must not hand its jobs to the flow
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "a stage failed, see $work/flow.log"; }

results=$work/results/asap7/sendclock_logic/base
logs=$work/logs/asap7/sendclock_logic/base
reports=$work/reports/asap7/sendclock_logic/base
for file in "$results"/6_final.{odb,sdc,spef,gds} "$logs"/{5_2_route.log,6_report.json}; do
    [[ -s $file ]] || fail "no $file"
done
# the router leaves its DRC report empty when nothing is left
[[ -f $reports/5_route_drc.rpt ]] || fail "no $reports/5_route_drc.rpt"

libraries() {
    local line
    line=$("${orfs[@]}" -s "print-$1") || fail "cannot read $1 from the flow"
    line=${line#"$1: "}
    [[ -n ${line// /} ]] || fail "$1 is empty"
    echo "$line"
}

# slow and fast timing one corner at a time, power at typical with every net toggling in one cycle of ten
export FLOW_PLATFORM_TCL=$FLOW_HOME/platforms/asap7/liberty_suppressions.tcl
export FLOW_ODB=$results/6_final.odb FLOW_SDC=$results/6_final.sdc FLOW_SPEF=$results/6_final.spef
export FLOW_REPORTS=$work/sta
for corner in slow fast typical; do
    case $corner in
        slow) list=SLOW_LIB_FILES ;;
        fast) list=FAST_LIB_FILES ;;
        typical) list=TC_NLDM_LIB_FILES ;;
    esac
    (
        FLOW_LIBERTY=$(libraries $list)
        export FLOW_CORNER=$corner FLOW_LIBERTY
        [[ $corner == typical ]] && export FLOW_ACTIVITY=0.1
        openroad -exit -no_init -threads 1 "$root/benches/flow/sta.tcl"
    ) > "$work/sta/$corner.log" 2>&1 || { tail -20 "$work/sta/$corner.log" >&2; fail "timing at $corner failed"; }
done

sta=$work/sta
python3 benches/flow/reports.py \
    --clocks "$sta/clocks_slow.rpt" --sdc "$results/6_final.sdc" \
    --check-slow "$sta/check_slow.rpt" --check-fast "$sta/check_fast.rpt" \
    --setup-slow "$sta/setup_slow.rpt" --hold-slow "$sta/hold_slow.rpt" \
    --setup-fast "$sta/setup_fast.rpt" --hold-fast "$sta/hold_fast.rpt" \
    --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" \
    --metrics "$logs/6_report.json" --power "$sta/power_typical.rpt" > "$work/figures.txt"

cat "$work/figures.txt"
echo "seconds = $(( $(date +%s) - start ))"
