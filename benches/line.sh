#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD
half=$(python3 -c "print($vdd / 2)")

printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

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

run() {
    local name=$1
    ngspice -b "$name.sp" > "$name.log" 2>&1 || { tail -20 "$name.log" >&2; exit 1; }
    grep -qi "^error\|timestep too small" "$name.log" && { echo "ngspice reported an error; see $SIGNOFF_DIR/$name.log" >&2; exit 1; }
    return 0
}

# band sweep on a short chain, both window ends of every band
{
    echo "line band sweep at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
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

* band inverses as in delay_line
Nbandb_p3 bandb3 band3 vdd vdd pmos_rvt nfin=1
Nbandb_n3 bandb3 band3 0 0 nmos_rvt nfin=1
Nbandb_p2 bandb2 band2 vdd vdd pmos_rvt nfin=1
Nbandb_n2 bandb2 band2 0 0 nmos_rvt nfin=1
Nbandb_p1 bandb1 band1 vdd vdd pmos_rvt nfin=1
Nbandb_n1 bandb1 band1 0 0 nmos_rvt nfin=1
Nbandb_p0 bandb0 band0 vdd vdd pmos_rvt nfin=1
Nbandb_n0 bandb0 band0 0 0 nmos_rvt nfin=1

* starving gates of the eight idle stages
* the chain carries four of the line's twelve stages, so the gate load and the switching kicks on vbn and vbp
* stay those of the whole line only with the other eight starving devices hung on the bias as well.
Nidle_n 0 vbn 0 0 nmos_slvt nfin=64 l=40n
Nidle_p vdd vbp vdd vdd pmos_slvt nfin=72 l=40n

* chain
* the driver shapes the sharp source edge as the line's shaping stage does; first and second then stand for
* stages 1 and 2 of the line, each node loaded by the next stage, a sense dummy and a trim input. Four times
* their pair predicts the whole line within 1%, which chain_error_pct checks at both ends of the band plan.
* the source edge waits 0.9 ns so that the starved nodes at ss have settled from the supply ramp.
Vsource source 0 pulse({vdd} 0 900p 20p 20p 3n 6n)
Rsource source driver_in 100
Xdriver driver_in driven vbn vbp band3 band2 band1 band0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage
Xfirst driven first vbn vbp band3 band2 band1 band0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage
Xsecond first second vbn vbp band3 band2 band1 band0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage
Xload second loaded vbn vbp band3 band2 band1 band0 bandb3 bandb2 bandb1 bandb0 vdd 0 delay_stage

* sense and trim loads
Xsense_driven driven sense_driven vdd 0 sense_buffer
Xsense_first first sense_first vdd 0 sense_buffer
Xsense_second second sense_second vdd 0 sense_buffer
Ntrim_p_driven trim_driven driven vdd vdd pmos_rvt nfin=2
Ntrim_n_driven trim_driven driven 0 0 nmos_rvt nfin=2
Ntrim_p_first trim_first first vdd vdd pmos_rvt nfin=2
Ntrim_n_first trim_first first 0 0 nmos_rvt nfin=2
Ntrim_p_second trim_second second vdd vdd pmos_rvt nfin=2
Ntrim_n_second trim_second second 0 0 nmos_rvt nfin=2

.options method=trap klu abstol=1e-10
END
    echo ".control"
    echo "save v(driven) v(first) v(second)"
    for band in $(seq 0 15); do
        for end in slow fast; do
            if [ $end = slow ]; then vctrl=0.25; else vctrl=0.45; fi
            point "$band" "$vctrl"
            echo "tran 0.5p $(( 1300 + 40 * band ))p 0 1p uic"
            echo "meas tran fall trig v(driven) val=$half td=800p rise=1 targ v(first) val=$half td=800p fall=1"
            echo "meas tran rise trig v(first) val=$half td=800p fall=1 targ v(second) val=$half td=800p rise=1"
            echo "echo point $band $end \$&fall \$&rise"
            echo "destroy all"
        done
    done
    echo ".endc"
    echo ".end"
} > sweep.sp

# whole line with mid-code trims, band 0 fast end and band 15 slow end
{
    echo "line at the window ends at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/delay_line.sp"
    cat "$root/benches/line.cir"
    echo ".control"
    echo "save v(xline.tap0) v(xline.copy_tap) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) i(vpump)"
    for setting in "0 fast 0.45 2100" "15 slow 0.25 3900"; do
        read -r band end vctrl stop <<< "$setting"
        point "$band" "$vctrl"
        echo "tran 0.5p ${stop}p 0 1p uic"
        edges=(rise fall rise fall rise fall rise fall rise)
        nets=(xline.tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8)
        names=""
        for k in $(seq 1 8); do
            echo "meas tran interval$k trig v(${nets[k-1]}) val=$half td=900p ${edges[k-1]}=1 targ v(${nets[k]}) val=$half td=900p ${edges[k]}=1"
            names="$names \$&interval$k"
        done
        echo "meas tran skew trig v(xline.tap0) val=$half td=900p rise=1 targ v(xline.copy_tap) val=$half td=900p rise=1"
        echo "meas tran current avg i(vpump) from=800p to=950p"
        echo "echo lock $band $end \$&skew \$&current$names"
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
} > lock.sp

run sweep
run lock

# figures
python3 - <<'END'
points = {}
for line in open("sweep.log"):
    word = line.split()
    if word[:1] == ["point"]:
        points[int(word[1]), word[2]] = 4 * (float(word[3]) + float(word[4]))
locks = {}
for line in open("lock.log"):
    word = line.split()
    if word[:1] == ["lock"]:
        locks[int(word[1]), word[2]] = [float(x) for x in word[3:]]
if len(points) != 32 or len(locks) != 2:
    raise SystemExit("missing measurements: %d sweep points, %d lock points" % (len(points), len(locks)))

fast_end = locks[0, "fast"]
slow_end = locks[15, "slow"]
whole = {key: sum(value[2:]) for key, value in locks.items()}
span = max(points[b, "slow"] / points[b, "fast"] for b in range(16))
overlap = min(points[b, "slow"] / points[b + 1, "fast"] for b in range(15)) - 1
spread = max(max(value[2:]) - min(value[2:]) for value in locks.values())
like_edge = max(max(v[k::2]) - min(v[k::2]) for v in (value[2:] for value in locks.values()) for k in (0, 1))
rise_fall = max(abs(sum(v[1::2]) - sum(v[0::2])) / 4 for v in (value[2:] for value in locks.values()))
error = max(abs(points[key] / whole[key] - 1) for key in locks)

print("fout_min_ghz = %.4f" % (4e-9 / whole[15, "slow"]))
print("fout_max_ghz = %.4f" % (4e-9 / whole[0, "fast"]))
print("band_overlap_min_pct = %.3f" % (100 * overlap))
print("band_span_max_ratio = %.4f" % span)
print("tap_interval_spread_ps = %.3f" % (1e12 * spread))
print("like_edge_spread_ps = %.3f" % (1e12 * like_edge))
print("rise_fall_offset_ps = %.3f" % (1e12 * rise_fall))
print("ref_skew_ps = %.3f" % (1e12 * max(abs(value[0]) for value in locks.values())))
print("chain_error_pct = %.3f" % (100 * error))
print("icp_slow_ua = %.2f" % (1e6 * slow_end[1]))
print("icp_fast_ua = %.2f" % (1e6 * fast_end[1]))
for (band, end), delay in sorted(points.items()):
    print("delay_band%d_%s_ps = %.2f" % (band, end, 1e12 * delay))
END
