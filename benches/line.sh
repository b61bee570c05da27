#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)

# band bit n of a code, as the level of the inverting source that drives it
level() { if (( $1 >> $2 & 1 )); then echo 0; else echo "$vdd"; fi; }

point() {
    local band=$1 vctrl=$2
    echo "alter vband3 dc = $(level "$band" 3)"
    echo "alter vband2 dc = $(level "$band" 2)"
    echo "alter vband1 dc = $(level "$band" 1)"
    echo "alter vband0 dc = $(level "$band" 0)"
    echo "alter vctrl dc = $vctrl"
}

# ASAP7 can abort with exit code 0, so every deck echoes done as its last step
run() {
    local name=$1
    ngspice -b "$name.sp" > "$name.log" 2>&1 || { tail -20 "$name.log" >&2; exit 1; }
    if grep -qi "^error\|timestep too small\|meas.*failed" "$name.log" || grep -qiw "nan" "$name.log"; then
        echo "ngspice reported an error; see $SIGNOFF_DIR/$name.log" >&2
        exit 1
    fi
    grep -q "^done$" "$name.log" || { echo "ngspice stopped early; see $SIGNOFF_DIR/$name.log" >&2; exit 1; }
    return 0
}

bands_and_chain() {
    cat <<'END'
* supply ramps up from zero
Vdd vdd 0 pwl(0 0 100p {vdd})

* band bits and vctrl, altered point by point
Vband3 band_source3 0 0
Vband2 band_source2 0 0
Vband1 band_source1 0 0
Vband0 band_source0 0 0
Xband3 0 vdd band_source3 band3 INVx1_ASAP7_75t_R
Xband2 0 vdd band_source2 band2 INVx1_ASAP7_75t_R
Xband1 0 vdd band_source1 band1 INVx1_ASAP7_75t_R
Xband0 0 vdd band_source0 band0 INVx1_ASAP7_75t_R
Vctrl vctrl 0 0.25

* bias and pump-side diode
Xbias vctrl vbn vbp icp vdd 0 line_bias
Vpump vdd pump 0
Npump icp icp pump vdd pmos_slvt nfin=20 l=40n

* band buffers as in delay_line
Nbandb_p3 bandb3 band3 vdd vdd pmos_rvt nfin=16
Nbandb_n3 bandb3 band3 0 0 nmos_rvt nfin=16
Nbandl_p3 bandl3 bandb3 vdd vdd pmos_rvt nfin=16
Nbandl_n3 bandl3 bandb3 0 0 nmos_rvt nfin=16
Nbandb_p2 bandb2 band2 vdd vdd pmos_rvt nfin=16
Nbandb_n2 bandb2 band2 0 0 nmos_rvt nfin=16
Nbandl_p2 bandl2 bandb2 vdd vdd pmos_rvt nfin=16
Nbandl_n2 bandl2 bandb2 0 0 nmos_rvt nfin=16
Nbandb_p1 bandb1 band1 vdd vdd pmos_rvt nfin=16
Nbandb_n1 bandb1 band1 0 0 nmos_rvt nfin=16
Nbandl_p1 bandl1 bandb1 vdd vdd pmos_rvt nfin=16
Nbandl_n1 bandl1 bandb1 0 0 nmos_rvt nfin=16
Nbandb_p0 bandb0 band0 vdd vdd pmos_rvt nfin=16
Nbandb_n0 bandb0 band0 0 0 nmos_rvt nfin=16
Nbandl_p0 bandl0 bandb0 vdd vdd pmos_rvt nfin=16
Nbandl_n0 bandl0 bandb0 0 0 nmos_rvt nfin=16

* starving gates of the eight idle stages
* the chain carries four of the line's twelve stages, so the gate load and the switching kicks on vbn and vbp
* stay those of the whole line only with the other eight starving devices hung on the bias as well.
Nidle_n 0 vbn 0 0 nmos_slvt nfin=1024 l=40n
Nidle_p vdd vbp vdd vdd pmos_slvt nfin=1152 l=40n

* chain
* the driver shapes the sharp source edge as the line's shaping stage does; first and second then stand for
* stages 1 and 2 of the line, each node loaded by the next stage, a sense dummy and a trim input. Four times
* their pair predicts the whole line within 1%, which chain_error_pct checks at both ends of the band plan.
Vsource source 0 pulse({vdd} 0 {tedge} 20p 20p 20n 40n)
Rsource source driver_in 100
Xdriver driver_in driven vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage
Xfirst driven first vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage
Xsecond first second vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage
Xload second loaded vbn vbp bandl3 bandl2 bandl1 bandl0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage

* sense and trim loads
Xsense_driven driven sense_driven vdd 0 sense_buffer
Xsense_first first sense_first vdd 0 sense_buffer
Xsense_second second sense_second vdd 0 sense_buffer
Ntrim_p_driven trim_driven driven vdd vdd pmos_lvt nfin=8
Ntrim_n_driven trim_driven driven 0 0 nmos_lvt nfin=8 l=22n
Ntrim_p_first trim_first first vdd vdd pmos_lvt nfin=8
Ntrim_n_first trim_first first 0 0 nmos_lvt nfin=8 l=22n
Ntrim_p_second trim_second second vdd vdd pmos_lvt nfin=8
Ntrim_n_second trim_second second 0 0 nmos_lvt nfin=8 l=22n

.options method=trap klu abstol=1e-10
END
}

# hold level of the pump, vctrl held by one pump with the line's bias behind icp
# the hold reference has a second rest state with no current, so the level is read 60 ns into a run and not
# from the operating point. The shunt of 10 Gohm on every node lets the operating point converge at slow and
# cold, and its 40 pA are far below every current here. Two pumps in one deck stop it converging at ff, so
# each level has its own deck.
# KLU finds no operating point here at ff, and the default solver does.
hold_deck() {
    local set=$1 header=$2 level=$3 hold_slow hold_fast
    if [ "$level" = fast ]; then hold_slow=low; hold_fast=high; else hold_slow=high; hold_fast=low; fi
    echo "hold level $level, $set"
    echo ".include $header"
    echo ".include $SIGNOFF_NETLIST"
    cat <<'END'
Vdd vdd 0 {vdd}
Vhigh_source high_source 0 0
Vlow_source low_source 0 {vdd}
Xhigh 0 vdd high_source high INVx1_ASAP7_75t_R
Xlow 0 vdd low_source low INVx1_ASAP7_75t_R
Xbias vctrl vbn vbp icp vdd 0 line_bias
END
    echo "Xpump low high low high $hold_slow $hold_fast icp vctrl vdd 0 charge_pump"
    cat <<'END'
.options abstol=1e-10 rshunt=1e10
.control
tran 0.1n 60n 0 0.5n
meas tran level find v(vctrl) at=60n
echo hold $&level
echo done
.endc
.end
END
}

# two slow-end points with a long wait, for the settling time and the delay scale of this corner
probe_deck() {
    local set=$1 header=$2 half=$3
    echo "line probe, $set"
    echo ".include $header"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param tedge=2n"
    bands_and_chain
    echo ".control"
    echo "save v(driven) v(first) v(second) v(vbn) v(vbp) v(source)"
    for band in 0 15; do
        point "$band" 0.25
        echo "tran 0.5p 5n 0 1p uic"
        echo "meas tran ready_first when v(first)=$(python3 -c "print(0.9 * $vdd)") rise=1"
        echo "meas tran vbn_end find v(vbn) at=1.95n"
        echo "meas tran vbp_end find v(vbp) at=1.95n"
        echo "let vbn_near = 0.98 * vbn_end"
        echo "let vbp_near = vbp_end + 0.02 * ($vdd - vbp_end)"
        echo "meas tran ready_vbn when v(vbn)=\$&vbn_near rise=1"
        echo "meas tran ready_vbp when v(vbp)=\$&vbp_near rise=last"
        echo "meas tran lead trig v(source) val=$half td=1.9n fall=1 targ v(driven) val=$half td=1.9n rise=1"
        echo "meas tran pair trig v(driven) val=$half td=1.9n rise=1 targ v(second) val=$half td=1.9n rise=1"
        echo "echo probe $band \$&ready_first \$&ready_vbn \$&ready_vbp \$&lead \$&pair"
        echo "destroy all"
    done
    echo "echo done"
    echo ".endc"
    echo ".end"
}

# edge and stop times from the probe
# the edge waits for 1.5 times the slowest settling seen, and every chain point then runs for twice its pair
# delay, interpolated in band between the probe's two points.
timing() {
    python3 - "$1" <<'END'
import math, sys
probe = {}
for line in open(sys.argv[1]):
    word = line.split()
    if word[:1] == ["probe"]:
        if len(word) != 7:
            raise SystemExit("probe point without every measurement: " + line.strip())
        probe[int(word[1])] = [float(x) for x in word[2:]]
if sorted(probe) != [0, 15]:
    raise SystemExit("probe points missing")
ready = max(max(value[:3]) for value in probe.values())
if ready > 1.6e-9:
    raise SystemExit("bias not settled %.0f ps after the supply ramp" % (1e12 * ready))
edge = max(0.9e-9, math.ceil((1.5 * ready + 0.1e-9) / 0.1e-9) * 0.1e-9)
pair0, pair15 = probe[0][4], probe[15][4]
print("%.0f" % (1e12 * edge), " ".join("%.0f" % (1e12 * (pair0 + (pair15 - pair0) * band / 15)) for band in range(16)))
END
}

# both window ends and the hold level of every band on the chain
sweep_deck() {
    local set=$1 header=$2 half=$3 edge=$4 test=$5
    shift 5
    local pairs=("$@")
    echo "line band sweep, $set"
    echo ".include $header"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param tedge=${edge}p"
    bands_and_chain
    echo ".control"
    echo "save v(driven) v(first) v(second)"
    for band in $(seq 0 15); do
        local ends="slow:0.25 fast:0.45"
        [ -n "$test" ] && ends="$ends test:$test"
        for setting in $ends; do
            point "$band" "${setting#*:}"
            echo "tran 0.5p $(( edge + 2 * ${pairs[band]} + 150 ))p 0 1p uic"
            echo "meas tran first_level find v(first) at=$(( edge - 5 ))p"
            echo "meas tran second_level find v(second) at=$(( edge - 5 ))p"
            echo "meas tran fall trig v(driven) val=$half td=$(( edge - 100 ))p rise=1 targ v(first) val=$half td=$(( edge - 100 ))p fall=1"
            echo "meas tran rise trig v(first) val=$half td=$(( edge - 100 ))p fall=1 targ v(second) val=$half td=$(( edge - 100 ))p rise=1"
            echo "echo point $band ${setting%%:*} \$&fall \$&rise \$&first_level \$&second_level"
            echo "destroy all"
        done
    done
    echo "echo done"
    echo ".endc"
    echo ".end"
}

# whole line with mid-code trims at the given points
# the line has nine starved stages against the chain's three, so each point waits five pair delays more for
# its taps to settle, and tap 7 and tap 8 are read just before the edge to show that they have.
lock_deck() {
    local set=$1 header=$2 half=$3 edge=$4 settings=$5
    shift 5
    local pairs=("$@")
    echo "line at the window ends, $set"
    echo ".include $header"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/delay_line.sp"
    echo ".param tedge=${edge}p"
    cat "$root/benches/line.cir"
    echo ".control"
    echo "save v(xline.tap0) v(xline.copy_tap) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) i(vpump)"
    local band end vctrl launch start names k
    for setting in $settings; do
        IFS=: read -r band end vctrl <<< "$setting"
        launch=$(( edge + 5 * ${pairs[band]} ))
        start=$(( launch - 100 ))
        point "$band" "$vctrl"
        echo "alter @vref[pulse] = [ 0 $vdd ${launch}p 20p 20p 20n 40n ]"
        echo "tran 0.5p $(( launch + 6 * ${pairs[band]} + 300 ))p 0 1p uic"
        edges=(rise fall rise fall rise fall rise fall rise)
        nets=(xline.tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8)
        names=""
        for k in $(seq 1 8); do
            echo "meas tran interval$k trig v(${nets[k-1]}) val=$half td=${start}p ${edges[k-1]}=1 targ v(${nets[k]}) val=$half td=${start}p ${edges[k]}=1"
            names="$names \$&interval$k"
        done
        echo "meas tran skew trig v(xline.tap0) val=$half td=${start}p rise=1 targ v(xline.copy_tap) val=$half td=${start}p rise=1"
        echo "meas tran current avg i(vpump) from=$(( launch - 200 ))p to=$(( launch - 50 ))p"
        echo "meas tran tap7_level find v(tap7) at=$(( launch - 5 ))p"
        echo "meas tran tap8_level find v(tap8) at=$(( launch - 5 ))p"
        echo "echo lock $band $end \$&skew \$&current$names \$&tap7_level \$&tap8_level"
        echo "destroy all"
    done
    echo "echo done"
    echo ".endc"
    echo ".end"
}

# one set of runs: hold levels, probe, band sweep, whole line
measure() {
    local set=$1 header=$2 settings=$3 test=$4
    vdd=$(sed -n 's/^\.param vdd *= *//p' "$header")
    [ -n "$vdd" ] || { echo "no vdd in $header" >&2; exit 1; }
    local half
    half=$(python3 -c "print($vdd / 2)")

    local hold="" slow_hold
    if [ "$test" = test ]; then
        hold_deck "$set" "$header" fast > "hold_fast$set.sp"
        run "hold_fast$set"
        hold_deck "$set" "$header" slow > "hold_slow$set.sp"
        run "hold_slow$set"
        hold=$(awk '$1 == "hold" { print $2 }' "hold_fast$set.log")
        slow_hold=$(awk '$1 == "hold" { print $2 }' "hold_slow$set.log")
        [ -n "$hold" ] && [ -n "$slow_hold" ] || { echo "no hold level in hold_fast$set.log or hold_slow$set.log" >&2; exit 1; }
        printf 'hold %s %s\n' "$hold" "$slow_hold" > "hold$set.log"
    fi

    probe_deck "$set" "$header" "$half" > "probe$set.sp"
    run "probe$set"
    local times
    read -r -a times <<< "$(timing "probe$set.log")"

    sweep_deck "$set" "$header" "$half" "${times[0]}" "$hold" "${times[@]:1}" > "sweep$set.sp"
    run "sweep$set"
    lock_deck "$set" "$header" "$half" "${times[0]}" "$settings" "${times[@]:1}" > "lock$set.sp"
    run "lock$set"
}

# figures from the logs in the current folder; a second argument names a crossing set to add
figures() {
    python3 - "$@" <<'END'
import sys

def read(name, tag, keys, fields):
    rows = {}
    try:
        lines = open(name).read().splitlines()
    except OSError:
        raise SystemExit("missing log " + name)
    for line in lines:
        word = line.split()
        if word[:1] != [tag]:
            continue
        if len(word) != fields:
            raise SystemExit("%s: measurement missing in '%s'" % (name, line))
        try:
            rows[tuple(word[1:1 + keys])] = [float(x) for x in word[1 + keys:]]
        except ValueError:
            raise SystemExit("%s: unreadable line '%s'" % (name, line))
    return rows

def band_set(suffix, vdd, ends, whole_points):
    sweep = read("sweep%s.log" % suffix, "point", 2, 7)
    expected = {(str(band), end) for band in range(16) for end in ends}
    if set(sweep) != expected:
        raise SystemExit("sweep%s.log: %d of %d band points" % (suffix, len(set(sweep) & expected), len(expected)))
    for key, value in sweep.items():
        if value[2] < 0.9 * vdd or value[3] > 0.1 * vdd:
            raise SystemExit("sweep%s.log: chain not settled at the edge for band %s %s" % (suffix, *key))
    probe = read("probe%s.log" % suffix, "probe", 1, 7)
    pairs = {key[0]: value[4] for key, value in probe.items()}
    for band in ("0", "15"):
        if band not in pairs:
            raise SystemExit("probe%s.log: band %s missing" % (suffix, band))
        late = sweep[band, "slow"][0] + sweep[band, "slow"][1]
        if abs(late / pairs[band] - 1) > 0.005:
            raise SystemExit("sweep%s.log: band %s slow end %.2f ps against %.2f ps after a long wait"
                             % (suffix, band, 1e12 * late, 1e12 * pairs[band]))
    delay = {(int(band), end): 4 * (value[0] + value[1]) for (band, end), value in sweep.items()}
    locks = read("lock%s.log" % suffix, "lock", 2, 15)
    if set(locks) != set(whole_points):
        raise SystemExit("lock%s.log: %d of %d whole-line points" % (suffix, len(set(locks) & set(whole_points)), len(whole_points)))
    for key, value in locks.items():
        if value[10] < 0.9 * vdd or value[11] > 0.1 * vdd:
            raise SystemExit("lock%s.log: line not settled at the edge for band %s %s" % (suffix, *key))
    locks = {(int(band), end): value[:10] for (band, end), value in locks.items()}
    return delay, locks

def summary(prefix, delay, locks, has_test):
    whole = {key: sum(value[2:]) for key, value in locks.items()}
    spans = [delay[b, "slow"] / delay[b, "fast"] for b in range(16)]
    overlap = min(delay[b, "slow"] / delay[b + 1, "fast"] for b in range(15)) - 1
    out = []
    if (15, "slow") in whole:
        out.append(("fout_min_ghz", "%.4f", 4e-9 / whole[15, "slow"]))
        out.append(("slow_band_delay_ps", "%.2f", 1e12 * whole[15, "slow"]))
    if (0, "fast") in whole:
        out.append(("fout_max_ghz", "%.4f", 4e-9 / whole[0, "fast"]))
        out.append(("fast_band_delay_ps", "%.2f", 1e12 * whole[0, "fast"]))
    out.append(("band_overlap_min_pct", "%.3f", 100 * overlap))
    out.append(("band_span_max_ratio", "%.4f", max(spans)))
    out.append(("band_span_min_ratio", "%.4f", min(spans)))
    if has_test:
        rising = all(delay[b + 1, "test"] > delay[b, "test"] for b in range(15))
        distance = [delay[b, "test"] / delay[b, "fast"] - 1 for b in range(16)]
        out.append(("test_level_monotonic", "%d", 1 if rising else 0))
        out.append(("hold_distance_min_pct", "%.3f", 100 * min(distance)))
        out.append(("hold_distance_max_pct", "%.3f", 100 * max(distance)))
    for name, form, value in out:
        print(("%s%s = " + form) % (prefix, name, value))

vdd = float(sys.argv[1])
ends = ("slow", "fast", "test")
delay, locks = band_set("", vdd, ends, [("0", "fast"), ("15", "slow")])
hold = read("hold.log", "hold", 0, 3)
if len(hold) != 1:
    raise SystemExit("hold.log: no hold levels")
fast_level, slow_level = hold[()]
summary("", delay, locks, True)
print("hold_fast_v = %.4f" % fast_level)
print("hold_slow_v = %.4f" % slow_level)

values = list(locks.values())
spread = max(max(value[2:]) - min(value[2:]) for value in values)
like_edge = max(max(v[k::2]) - min(v[k::2]) for v in (value[2:] for value in values) for k in (0, 1))
rise_fall = max(abs(sum(v[1::2]) - sum(v[0::2])) / 4 for v in (value[2:] for value in values))
error = max(abs(delay[key] / sum(locks[key][2:]) - 1) for key in locks)
print("tap_interval_spread_ps = %.3f" % (1e12 * spread))
print("like_edge_spread_ps = %.3f" % (1e12 * like_edge))
print("rise_fall_offset_ps = %.3f" % (1e12 * rise_fall))
print("ref_skew_ps = %.3f" % (1e12 * max(abs(value[0]) for value in values)))
print("chain_error_pct = %.3f" % (100 * error))
print("icp_slow_ua = %.2f" % (1e6 * locks[15, "slow"][1]))
print("icp_fast_ua = %.2f" % (1e6 * locks[0, "fast"][1]))
for (band, end), value in sorted(delay.items()):
    print("delay_band%d_%s_ps = %.2f" % (band, end, 1e12 * value))

if len(sys.argv) > 2:
    suffix, crossing_vdd = sys.argv[2], float(sys.argv[3])
    delay, locks = band_set(suffix, crossing_vdd, ("slow", "fast"), [("15", "slow")])
    summary(suffix.lstrip("_") + "_", delay, locks, False)
END
}

# known logs through the figures: two plans with their worst at opposite ends, then broken logs that must fail
self_test() {
    local scratch
    scratch=$(mktemp -d)
    trap 'rm -rf "$scratch"' RETURN
    cd "$scratch"
    write_logs() {
        python3 - "$@" <<'END'
import sys
plan, suffix = sys.argv[1], sys.argv[2]
def fast(band):
    if plan == "low":
        return 500e-12 + 40e-12 * band
    return 500e-12 + 40e-12 * band + (60e-12 if band == 15 else 0)
def test(band):
    return 1.03 * fast(band) - (60e-12 if plan == "high" and band == 7 else 0)
with open("sweep%s.log" % suffix, "w") as log:
    for band in range(16):
        for end, delay in (("slow", 1.3 * fast(band)), ("fast", fast(band)), ("test", test(band))):
            if suffix and end == "test":
                continue
            log.write("point %d %s %g %g 0.7 0.0\n" % (band, end, delay / 8, delay / 8))
    log.write("done\n")
with open("probe%s.log" % suffix, "w") as log:
    for band in (0, 15):
        log.write("probe %d 3e-10 3e-10 1e-10 5e-11 %g\n" % (band, 1.3 * fast(band) / 4))
    log.write("done\n")
with open("lock%s.log" % suffix, "w") as log:
    for band, end, delay in ((0, "fast", fast(0)), (15, "slow", 1.3 * fast(15))):
        if suffix and band == 0:
            continue
        log.write("lock %d %s 1e-14 5e-05%s 0.7 0.0\n" % (band, end, (" %g" % (delay / 8)) * 8))
    log.write("done\n")
with open("hold.log", "w") as log:
    log.write("hold 0.42 0.26\ndone\n")
END
    }
    expect() {
        local name=$1 value=$2
        grep -qx "$name = $value" figures.txt || { echo "self-test: expected $name = $value" >&2; cat figures.txt >&2; exit 1; }
    }

    write_logs low ""
    figures 0.7 > figures.txt
    expect band_overlap_min_pct 20.370
    expect band_span_max_ratio 1.3000
    expect fout_max_ghz 8.0000
    expect fout_min_ghz 2.7972
    expect slow_band_delay_ps 1430.00
    expect test_level_monotonic 1
    expect hold_distance_min_pct 3.000
    expect hold_fast_v 0.4200
    expect chain_error_pct 0.000

    write_logs high ""
    write_logs high _fast_hot
    figures 0.7 _fast_hot 0.665 > figures.txt
    expect band_overlap_min_pct 18.793
    expect test_level_monotonic 0
    expect fast_hot_band_overlap_min_pct 18.793
    expect fast_hot_fout_min_ghz 2.6525

    local broken
    for broken in "/^point 3 fast/d" "s/^point 4 slow \\(\\S*\\) /point 4 slow \\1x /" "s/^point 5 test \\S* /point 5 test /" \
                  "s/^point 6 fast \\(\\S* \\S*\\) 0.7/point 6 fast \\1 0.5/" "/^lock 15/d" "/^lock/s/ 0.7 0.0$/ 0.7 0.3/" "/^hold/d" "/^probe 15/d"; do
        write_logs low ""
        sed -i "$broken" sweep.log lock.log hold.log probe.log
        if figures 0.7 > figures.txt 2> /dev/null; then
            echo "self-test: figures passed with '$broken'" >&2
            exit 1
        fi
    done
    echo "line self-test passed"
}

if [ "${1:-}" = --self-test ]; then
    self_test
    exit 0
fi

cd "$SIGNOFF_DIR"
printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

measure "" "$SIGNOFF_HEADER" "0:fast:0.45 15:slow:0.25" test

# fast and hot at low supply, kept as a row of the ff corner: FF models with their own temperature and supply
crossing=()
if [ "$SIGNOFF_CORNER" = ff ]; then
    sed -e 's/^\.temp .*/.temp 125/' -e 's/^\.param vdd *=.*/.param vdd=0.665/' "$SIGNOFF_HEADER" > header_fast_hot.spice
    grep -q "^\.temp 125$" header_fast_hot.spice && grep -q "^\.param vdd=0.665$" header_fast_hot.spice \
        || { echo "temperature or supply not set in header_fast_hot.spice" >&2; exit 1; }
    measure _fast_hot "$SIGNOFF_DIR/header_fast_hot.spice" "15:slow:0.25" ""
    crossing=(_fast_hot 0.665)
fi

figures "$SIGNOFF_VDD" "${crossing[@]}"
