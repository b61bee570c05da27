#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/common.sh"
part=${1:-whole}
case "$part" in
    whole | loop) ;;
    *) echo "usage: model.sh [whole|loop]" >&2; exit 1 ;;
esac
here=$root/benches/model
params="python3 $here/params.py"
start=$(date +%s)
cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD
half=$(python3 -c "print($vdd / 2)")

spiceinit

title() {
    echo "$1 at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
}

# ASAP7 runs can abort with exit code 0, and a failed meas keeps its old value, so every deck
# ends on an echo of done and any error or failed measure voids the bench
run() {
    ngspice -b "$1.sp" > "$1.log" 2> "$1.err" || true
    if grep -q "too small" "$1.err"; then
        # the kit cells can stall trap at ff and -40 C, so the deck runs once more at half the largest step
        mv "$1.err" "$1.first.err"
        awk '$1 == "tran" { $5 = ($5 + 0) / 2 "p" } { print }' "$1.sp" > "$1.retry" && mv "$1.retry" "$1.sp"
        ngspice -b "$1.sp" > "$1.log" 2> "$1.err" || true
    fi
    check "$1"
}

check() {
    local name=$1
    if grep -qi "error\|too small\|aborted\|failed!" "$name.log" "$name.err" || ! grep -q "^done$" "$name.log"; then
        echo "ngspice did not finish $name cleanly, see $SIGNOFF_DIR/$name.log and $name.err" >&2
        exit 1
    fi
}

# line delay: a probe of the slowest point sets the time slots of the sweep
line_delay_deck() {
    {
        title "line probe, band 15 at vctrl 0"
        cat "$here/chain.cir"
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

    sweep() {
        $params schedule --probe probe.log --vdd "$vdd" --half "$half" --step "$1" \
            --sources sweep_sources.cir --measures sweep_measures.txt
        {
            title "line delay against vctrl in every band"
            cat "$here/chain.cir"
            cat sweep_sources.cir
            echo ".control"
            echo "save v(driven) v(first) v(second)"
            cat sweep_measures.txt
            echo "echo done"
            echo ".endc"
            echo ".end"
        } > sweep.sp
    }

    sweep 10p
    run sweep
}

# one rising edge through the whole line in every band, to shift each band of the chain's table
whole_line_deck() {
    $params whole-schedule --directory . --vdd "$vdd" --half "$half" --sources whole_sources.cir \
        --measures whole_measures.txt
    {
        title "whole line in every band"
        echo ".include $root/circuits/delay_line.sp"
        cat "$here/whole.cir"
        cat whole_sources.cir
        echo ".control"
        echo "save v(xline.tap0) v(tap8)"
        cat whole_measures.txt
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > whole.sp
    run whole
}

# pump currents against vctrl, and the capacitance on vctrl
pump_deck() {
    {
        title "pump currents and vctrl capacitance"
        cat "$here/pump.cir"
        echo ".control"
        echo "ac lin 1 1meg 1meg"
        echo "let capacitance = -imag(i(vidle)) / (2 * pi * 1e6)"
        echo "echo capacitance 0.35 \$&capacitance"
        echo "dc vctrl 0 $vdd 0.005"
        echo "wrdata pump_sweep.txt i(vup_meter) i(vdown_meter)"
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > pump.sp
    run pump
}

# the pump's currents with each device of its mirror one sigma off in turn, for the loop gain's spread
mirror_deck() {
    $params mirror-deck --netlist "$SIGNOFF_NETLIST" --out mirror
    {
        title "pump mirror, one device one sigma off at a time"
        echo "Vdd vdd 0 {vdd}"
        echo "Xhigh 0 vdd 0 high INVx1_ASAP7_75t_R"
        echo "Xlow 0 vdd vdd low INVx1_ASAP7_75t_R"
        echo "Chigh high 0 {cwire}"
        echo "Clow low 0 {cwire}"
        echo "Vctrl vctrl 0 0.35"
        cat mirror.cir
        echo "* 10 Gohm on every node lets the operating point converge at ff and -40 C"
        echo ".options klu abstol=1e-12 rshunt=1e10"
        echo ".control"
        echo "op"
        cat mirror_measures.txt
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > mirror.sp
    run mirror
}

# hold levels and time constant from steps between the two holds
hold_deck() {
    {
        title "hold steps"
        cat "$here/hold.cir"
        echo ".control"
        echo "tran 10p 180n 0 50p uic"
        echo "wrdata hold_wave.txt v(vctrl)"
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > hold.sp
    run hold
}

# lag of the line delay behind vctrl, from small vctrl steps both ways at eight leads on the next reference rise.
# The whole line runs at the chain's 1.25 GHz lock point, so that both parts of the bench run the same deck.
lag_deck() {
    read -r lag_band lag_vctrl <<< "$($params lock-point --directory . --vdd "$vdd" --period 800e-12 --table chain)"
    $params lag-schedule --band "$lag_band" --vctrl "$lag_vctrl" --half "$half" --period 800e-12 \
        --sources lag_sources.cir --measures lag_measures.txt
    {
        title "line lag behind vctrl, band $lag_band at $lag_vctrl V"
        echo ".include $root/circuits/delay_line.sp"
        cat "$here/lag.cir"
        cat lag_sources.cir
        echo ".control"
        echo "save v(ref) v(tap8) v(refs)"
        cat lag_measures.txt
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > lag.sp
    run lag
}

# pfd reset pulse and net charge at zero phase error, started from the operating point
pfd_deck() {
    {
        title "pfd reset pulse and lock offset"
        cat "$here/pfd.cir"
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
    run pfd
}

# tap edges of the chain at the 1.25 GHz lock point, for the ramp that drives the trim lines below
tap_deck() {
    read -r tap_band tap_vctrl <<< "$($params lock-point --directory . --vdd "$vdd" --period 800e-12 --table whole)"
    {
        title "tap edges at the lock point, band $tap_band at $tap_vctrl V"
        cat "$here/chain.cir"
        for bit in 3 2 1 0; do
            if (( tap_band >> bit & 1 )); then level=0; else level="{vdd}"; fi
            echo "Vband$bit band_source$bit 0 $level"
        done
        echo "Vctrl vctrl 0 $tap_vctrl"
        echo "Vsource source 0 pwl(0 0 1000p 0 1020p {vdd} 2000p {vdd} 2020p 0)"
        echo ".control"
        echo "save v(first)"
        echo "tran 1p 2600p 0 2p uic"
        echo "meas tran rise_low when v(first)=$(python3 -c "print(0.2 * $vdd)") td=900p rise=1"
        echo "meas tran rise_high when v(first)=$(python3 -c "print(0.8 * $vdd)") td=900p rise=1"
        echo "meas tran fall_high when v(first)=$(python3 -c "print(0.8 * $vdd)") td=1900p fall=1"
        echo "meas tran fall_low when v(first)=$(python3 -c "print(0.2 * $vdd)") td=1900p fall=1"
        echo "echo tap \$&rise_low \$&rise_high \$&fall_high \$&fall_low"
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > tap.sp
    run tap
}

# trim delay of every code, from a rising input to the set gate of the combiner behind the line and
# from a falling one to the clear gate. The input ramps as a tap does, because the trim step on a
# tap's slow edge is about a third larger than on a sharp one, and each delay ends past the first
# combiner gate, because that gate slows with the trimmed edge and adds about a fifth to the step.
trim_deck() {
    read -r tap_rise tap_fall tap_high <<< "$($params tap-ramp --log tap.log)"
    {
        title "trim delay of every code"
        cat "$here/trim.cir"
        echo "Vtap source 0 pulse(0 {vdd} 200p ${tap_rise}p ${tap_fall}p ${tap_high}p 600p)"
        for code in $(seq 0 31); do
            bits=""
            for bit in 4 3 2 1 0; do
                if (( code >> bit & 1 )); then bits="$bits high"; else bits="$bits low"; fi
            done
            for edge in rise fall; do
                echo "R$edge$code source ${edge}_in$code {2k*rscale}"
                echo "X$edge$code ${edge}_in$code ${edge}_out$code$bits vdd 0 trim_line"
                echo "N${edge}_clock${code}n ${edge}_clock$code ${edge}_out$code 0 0 nmos_rvt nfin=1"
                echo "N${edge}_clock${code}p ${edge}_clock$code ${edge}_out$code vdd vdd pmos_rvt nfin=1"
                echo "C${edge}_clock$code ${edge}_clock$code 0 {cwire}"
                echo "C${edge}_in$code ${edge}_in$code 0 {cwire}"
                echo "C${edge}_out$code ${edge}_out$code 0 {cwire}"
            done
            echo "Xset$code rise_out$code vdd 0 set_input"
            echo "Xclear$code fall_out$code vdd 0 clear_input"
        done
        echo ".control"
        # the slowest fall codes end past 1.3 ns at ss with twice the wire loads
        echo "tran 0.2p 1500p 0 2p uic"
        for code in $(seq 0 31); do
            echo "meas tran rise trig v(rise_in$code) val=$half td=700p rise=1 targ v(xset$code.set) val=$half td=700p fall=1"
            echo "meas tran fall trig v(fall_in$code) val=$half td=1000p fall=1 targ v(xclear$code.clear) val=$half td=1000p rise=1"
            echo "echo trim $code \$&rise \$&fall"
        done
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > trim.sp
    run trim
}

# race threshold: fb against the raced reference edge at 2.6 ns, finer near zero
race_deck() {
    offsets=(-2 -0.5 0 0.5 2)
    {
        title "race threshold"
        echo "Vdd vdd 0 pwl(0 0 0.1n {vdd})"
        echo "* raw reference, ref as the sensed copy 150 ps behind it, arm raised while ref is high"
        echo "Vclock clock_src 0 pulse({vdd} 0 50p 20p 20p 380p 800p)"
        echo "Vref ref_src 0 pulse({vdd} 0 200p 20p 20p 380p 800p)"
        echo "Varm arm_src 0 pwl(0 {vdd} 1150p {vdd} 1170p 0)"
        echo "Xarm_driver 0 vdd arm_src arm INVx1_ASAP7_75t_R"
        echo "Carm arm 0 {cwire}"
        for i in "${!offsets[@]}"; do
            echo "Vfb$i fb${i}_src 0 pulse({vdd} 0 $(python3 -c "print(2600 + ${offsets[i]})")p 20p 20p 380p 800p)"
            echo "Xclock$i 0 vdd clock_src clock$i INVx1_ASAP7_75t_R"
            echo "Xref$i 0 vdd ref_src ref$i INVx1_ASAP7_75t_R"
            echo "Xfb$i 0 vdd fb${i}_src fb$i INVx1_ASAP7_75t_R"
            echo "Xdut$i ref$i fb$i clock$i arm late$i vdd 0 race_detector"
            echo "Cclock$i clock$i 0 {cwire}"
            echo "Xref${i}_load 0 vdd ref$i ref${i}_far INVx1_ASAP7_75t_R"
            echo "Xfb${i}_load 0 vdd fb$i fb${i}_far INVx1_ASAP7_75t_R"
            echo "Xsync$i 0 vdd ref$i late$i late${i}_qn DFFHQNx1_ASAP7_75t_R"
            echo "Cref${i}_far ref${i}_far 0 {cwire}"
            echo "Cfb${i}_far fb${i}_far 0 {cwire}"
            echo "Clate${i}_qn late${i}_qn 0 {cwire}"
        done
        echo "* start from a supply ramp, since the dynamic latches have no operating point"
        echo ".options method=trap klu abstol=1e-10"
        echo ".control"
        echo "tran 0.2p 3300p 0 2p uic"
        for i in "${!offsets[@]}"; do
            echo "meas tran level find v(late$i) at=3250p"
            echo "echo race ${offsets[i]} \$&level"
        done
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > race.sp
    run race
}

# lock window from copies drifting 3 ps a cycle, early and late, sampled before each next edge
lockdet_deck() {
    {
        title "lock window"
        cat "$here/lockdet.cir"
        echo ".control"
        # out to 65 ps, because twice the wire loads widen the window past 41 ps at ss
        echo "tran 0.5p 17300p 0 5p uic"
        for cycle in $(seq 0 19); do
            at=$(( 1600 + 800 * cycle ))
            echo "meas tran late find v(window_late) at=${at}p"
            echo "meas tran early find v(window_early) at=${at}p"
            echo "echo window $(( 8 + 3 * cycle )) \$&late \$&early"
        done
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > lockdet.sp
    run lockdet
}

# reference monitor trip after the fourth and last edge
refmon_deck() {
    {
        title "reference monitor trip"
        cat "$here/refmon.cir"
        echo ".control"
        echo "tran 1p 11n 0 2p uic"
        echo "meas tran last when v(ref)=$half rise=4"
        echo "meas tran running find v(lost) at=3600p"
        echo "meas tran trip when v(lost)=$half rise=1 td=3600p"
        echo "echo refmon \$&last \$&running \$&trip"
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > refmon.sp
    run refmon
}

# detector: zero-calibration mode and the four selects with equal cycles at 5 GHz and the logic's
# range, through the whole detector from the clock buffers on
detector_deck() {
    python3 "$root/benches/detector.py" model > detector.log 2> detector.err || {
        cat detector.err >&2
        echo "the detector slots failed, see $SIGNOFF_DIR/detector.log" >&2
        exit 1
    }
}

# comparator threshold by bisection on the input difference: code 32 after a short and after a
# long decision, codes 0, 24, 40 and 63 after a short one for the trim's characteristic
comparator_deck() {
    trials="320 321 000 240 400 630"
    common=$($params common --detector detector.log)
    {
        title "comparator thresholds"
        echo ".param common = $common"
        cat "$here/comparator.cir"
        echo "* each comparator starts from the decision that its latch holds"
        for trial in $trials; do
            code=${trial:0:2}
            bits=""
            for bit in 5 4 3 2 1 0; do
                if (( code >> bit & 1 )); then bits="$bits high"; else bits="$bits low"; fi
            done
            if [ "${trial:2}" = 1 ]; then last="$vdd 0"; else last="0 $vdd"; fi
            echo "Xstrobe$trial 0 vdd strobe_in strobe$trial INVx1_ASAP7_75t_R"
            echo "Cstrobe$trial strobe$trial 0 {cwire}"
            echo "Vdifference$trial source$trial common 0"
            echo "Rinp$trial source$trial inp$trial {1meg*rscale}"
            echo "Rinm$trial common inm$trial {1meg*rscale}"
            echo "Xhold$trial low low high low high high nbias low high inm$trial inp$trial vdd 0 cycle_integrator"
            echo "Xcode$trial strobe$trial inp$trial inm$trial$bits decision$trial vdd 0 strongarm"
            echo ".ic v(xcode$trial.decision)=${last% *} v(xcode$trial.decisionb)=${last#* }"
        done
        echo ".control"
        for trial in $trials; do
            echo "set low$trial = -0.06"
            echo "set high$trial = 0.06"
        done
        echo "repeat 12"
        for trial in $trials; do
            echo "let middle = (\$low$trial + \$high$trial) / 2"
            echo "set middle$trial = \"\$&middle\""
            echo "alter vdifference$trial dc = \$middle$trial"
        done
        echo "tran 0.5p 400p 0 1p"
        for trial in $trials; do
            echo "meas tran level find v(decision$trial) at=390p"
            echo "if level > $half"
            echo "set high$trial = \"\$middle$trial\""
            echo "else"
            echo "set low$trial = \"\$middle$trial\""
            echo "end"
        done
        echo "destroy all"
        echo "end"
        for trial in $trials; do
            echo "echo threshold ${trial:0:2} ${trial:2} \$low$trial \$high$trial"
        done
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > comparator.sp
    run comparator
}

# output edges of the line at the 1.25 GHz lock point through trims, combiner and buffer; the slow
# edges of the starved taps move the trim lines' rise and fall apart, which sharp test edges do not show
edges_deck() {
    read -r lock_band lock_vctrl <<< "$($params lock-point --directory . --vdd "$vdd" --period 800e-12 --table whole)"
    band_nets=""
    for bit in 3 2 1 0; do
        if (( lock_band >> bit & 1 )); then band_nets="$band_nets high"; else band_nets="$band_nets low"; fi
    done
    {
        title "output edges at the lock point, band $lock_band at $lock_vctrl V"
        echo ".include $root/circuits/delay_line.sp"
        sed -e "s/@BAND@/${band_nets# }/" -e "s/@VCTRL@/$lock_vctrl/" "$here/edges.cir"
        echo ".control"
        echo "tran 0.5p 5600p 0 1p uic"
        echo "meas tran t0 when v(xline.tap0)=$half td=4100p rise=1"
        names="\$&t0 \$&t8"
        for n in 1 2 3 4 5 6 7 8; do
            if (( n % 2 )); then edge=fall; else edge=rise; fi
            echo "meas tran t$n when v(tap$n)=$half td=\$&t$(( n - 1 )) $edge=1"
        done
        for n in 1 2 3 4 5 6 7 8; do names="$names \$&t$n"; done
        for n in 1 2 3 4 5 6 7 8; do
            if (( n % 2 )); then edge=fall; else edge=rise; fi
            echo "meas tran e$n when v(edge$n)=$half td=\$&t$n $edge=1"
            names="$names \$&e$n"
        done
        echo "meas tran set trig v(edge4) val=$half td=\$&t4 rise=1 targ v(clock) val=$half td=\$&e4 rise=1"
        echo "meas tran clear trig v(edge5) val=$half td=\$&t5 fall=1 targ v(clock) val=$half td=\$&e5 fall=1"
        echo "echo edges $names \$&set \$&clear"
        echo "let early_refs = t0 - 200p"
        echo "let early_fb = t8 - 200p"
        echo "meas tran refs_rise when v(refs)=$half td=\$&early_refs rise=1"
        echo "meas tran fb_rise when v(fb)=$half td=\$&early_fb rise=1"
        echo "echo lock $lock_band $lock_vctrl \$&refs_rise \$&fb_rise"
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > edges.sp
    run edges
}

# a kit flop's clock to output, standing in for the logic's outputs
flop_deck() {
    {
        title "flop clock to output"
        cat "$here/flop.cir"
        echo ".control"
        echo "tran 0.2p 1100p 0 2p"
        echo "meas tran fall trig v(clock) val=$half rise=1 targ v(output) val=$half fall=1"
        echo "meas tran rise trig v(clock) val=$half rise=2 targ v(output) val=$half rise=1"
        echo "echo flop \$&rise \$&fall"
        echo "echo done"
        echo ".endc"
        echo ".end"
    } > flop.sp
    run flop
}

# Three lanes of decks run side by side, each deck after the ones before it in its lane. The loop
# part measures only what the loop's own dynamics need, for the bandwidth and the benches that set
# up the line and pump alone.
case "$part" in
    whole) lanes=("line_delay whole_line hold lag tap trim edges" "detector comparator" "pump pfd race lockdet refmon flop") ;;
    loop) lanes=("line_delay hold lag" "pump pfd race mirror" "lockdet refmon flop") ;;
esac
lane() {
    local deck
    for deck in "$@"; do
        "${deck}_deck"
    done
}
# MODEL_LANES=1 runs every deck in one lane, for a machine whose other cores are taken
[ "${MODEL_LANES:-}" = 1 ] && lanes=("${lanes[*]}")
jobs=()
for decks in "${lanes[@]}"; do
    lane $decks & jobs+=($!)
done
wait_all "${jobs[@]}" || exit 1

# parameter file, then the model
$params assemble --scope "$part" --corner "$SIGNOFF_CORNER" --vdd "$vdd" --temperature "$SIGNOFF_TEMP" \
    --cscale "$SIGNOFF_CSCALE" --directory . --out model.params
model=$root/build/bin/model
[ -x "$model" ] || { echo "no $model: run make build/bin/model first" >&2; exit 1; }
"$model" model.params bandwidth
if [ "$part" = loop ]; then
    # the bandwidth with the pump mirror four sigma off either way
    sigma=$($params mirror-sigma --log mirror.log)
    echo "pump_mirror_sigma_pct = $(python3 -c "print(round(100 * $sigma, 3))")"
    low=$("$model" model.params bandwidth --pump-scale "$(python3 -c "print(1 - 4 * $sigma)")" \
        | sed -n 's/^bandwidth_min_mhz = //p')
    high=$("$model" model.params bandwidth --pump-scale "$(python3 -c "print(1 + 4 * $sigma)")" \
        | sed -n 's/^bandwidth_max_mhz = //p')
    [ -n "$low" ] && [ -n "$high" ] || { echo "no bandwidth with the pump mirror four sigma off" >&2; exit 1; }
    echo "bandwidth_mirror_low_mhz = $low"
    echo "bandwidth_mirror_high_mhz = $high"
fi
[ "$part" = loop ] || "$model" model.params start
echo "run_seconds = $(( $(date +%s) - start ))"
echo "cpu_seconds = $(cpu_seconds)"
