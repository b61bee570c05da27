#!/usr/bin/env bash
set -euo pipefail

# points file: "gate DELAY", "line BAND DELAY" and one
# "point TAG PERIOD DELAY LATE_LEVEL LAUNCH_AFTER_REF EN_DELAY ARM_DELAY" a run, times in seconds, the level a fraction of vdd
read -r -d '' program <<'END' || true
import sys

def decision(level):
    if level >= 0.75:
        return 1
    if level <= 0.25:
        return 0
    return None

def load(name):
    gate = line = None
    points = []
    for text in open(name):
        word = text.split()
        if not word:
            continue
        if word[0] == "gate" and len(word) == 2:
            gate = float(word[1])
        elif word[0] == "line" and len(word) == 3:
            line = (int(word[1]), float(word[2]))
        elif word[0] == "point" and len(word) == 8 and word[1] in ("minus10", "fine", "plus10"):
            points.append((word[1],) + tuple(float(x) for x in word[2:]))
        else:
            raise ValueError("unexpected line: " + text.strip())
    if gate is None or line is None:
        raise ValueError("no gate or line delay")
    points.sort(key=lambda point: point[1])
    return gate, line, points

# adjacent periods whose decisions differ, an undecided level differing from both
def flips(points):
    decided = [decision(point[3]) for point in points]
    return [k for k in range(1, len(points)) if decided[k] != decided[k - 1] or decided[k] is None]

# the flip nearest T = D is halved once it spans D, and approached in doubling steps from the nearer side until then
def bisect(points):
    pairs = [k for k in flips(points) if points[k][1] - points[k - 1][1] > 2.05e-12]
    if not pairs:
        return
    k = min(pairs, key=lambda k: abs(points[k][1] + points[k - 1][1] - points[k][2] - points[k - 1][2]))
    low, high = points[k - 1][1], points[k][1]
    below, above = low - points[k - 1][2], high - points[k][2]
    if below > 0:
        period = low + max(min(below, (high - low) / 2), min(2e-12, (high - low) / 2))
    elif above < 0:
        period = high - max(min(-above, (high - low) / 2), min(2e-12, (high - low) / 2))
    else:
        period = (low + high) / 2
    print("%.5g" % period)

# a wrong decision counts with its own T - D, and so do both sides of every flip
def figures(gate, line, points):
    tags = [point[0] for point in points]
    if tags.count("minus10") != 1 or tags.count("plus10") != 1 or tags.count("fine") < 2:
        raise ValueError("sweep incomplete: %d points" % len(points))
    errors = [point[1] - point[2] for point in points]
    candidates = set()
    for k, point in enumerate(points):
        late = decision(point[3])
        if late is None or (late == 1) != (errors[k] < 0):
            candidates.add(k)
    for k in flips(points):
        candidates.update((k - 1, k))
    if not candidates:
        raise ValueError("no flip and no wrong decision, so the sweep missed T = D")
    worst = max(sorted(candidates), key=lambda k: abs(errors[k]))
    early = decision(points[tags.index("minus10")][3])
    late = decision(points[tags.index("plus10")][3])
    skew = max((point[4] - gate for point in points), key=abs)
    print("flip_error_ps = %.2f" % (1e12 * errors[worst]))
    print("late_at_minus10 = %d" % (1 if early is None else early))
    print("late_at_plus10 = %d" % (0 if late is None else late))
    print("launch_skew_ps = %.3f" % (1e12 * skew))
    print("gate_delay_ps = %.2f" % (1e12 * gate))
    print("band = %d" % line[0])
    print("line_delay_ps = %.1f" % (1e12 * line[1]))
    print("en_delay_max_ps = %.1f" % (1e12 * max(point[5] for point in points)))
    print("arm_delay_min_ps = %.1f" % (1e12 * min(point[6] for point in points)))

try:
    gate, line, points = load(sys.argv[2])
    if sys.argv[1] == "next":
        bisect(points)
    else:
        figures(gate, line, points)
except (OSError, ValueError, IndexError) as error:
    sys.exit("race_sweep: %s" % error)
END

case "${1:-}" in
    --figures) exec python3 -c "$program" figures "$2" ;;
    --next) exec python3 -c "$program" next "$2" ;;
esac

root=$(pwd)
cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD
half=$(python3 -c "print($vdd / 2)")
begin=$(date +%s)
calc() { python3 -c "print('%.5g' % ($1))"; }

printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

# band code as tie nets, band3 first
ties() { local bit; for bit in 3 2 1 0; do if (( $1 >> bit & 1 )); then echo -n "high "; else echo -n "low "; fi; done; }

deck() {
    local title=$1 enable=$2 band=$3 start=$4 period=$5
    echo "$title at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/delay_line.sp"
    echo ".param start=$start period=$period"
    sed -e "s/@EN@/$enable/" -e "s/@BAND@/$(ties "$band")/" "$root/benches/race_sweep.cir"
}

run() {
    local name=$1
    ngspice -b "$name.sp" > "$name.log" 2>&1 || { tail -20 "$name.log" >&2; exit 1; }
    if grep -qi "error\|timestep too small\|failed" "$name.log" || ! grep -q "Simulation executed" "$name.log"; then
        echo "ngspice did not finish cleanly; see $SIGNOFF_DIR/$name.log" >&2
        exit 1
    fi
}

# band pick
# the band nearest a 960 ps line delay, from two stages at bands 0 and 4 and a straight line through them
for band in 0 4; do
    {
        deck "line delay at band $band" high $band 1n 1n
        echo ".control"
        echo "save v(xline.tap0) v(tap2)"
        echo "tran 0.5p 2.2n 0 1p uic"
        echo "meas tran pair trig v(xline.tap0) val=$half td=1n rise=1 targ v(tap2) val=$half td=1n rise=1"
        echo "echo pick $band \$&pair"
        echo ".endc"
        echo ".end"
    } > pick$band.sp
    run pick$band
done
pick=$(cat pick0.log pick4.log | python3 -c '
import sys
delay = {int(word[1]): 4 * float(word[2]) for word in (text.split() for text in sys.stdin) if word[:1] == ["pick"] and len(word) == 3}
slope = (delay[4] - delay[0]) / 4
if slope <= 0:
    sys.exit("race_sweep: the line delay does not grow with the band")
band = min(15, max(0, round((960e-12 - delay[0]) / slope)))
print(band, "%.4g" % (delay[0] + slope * band))
')
read -r band estimate <<< "$pick"

# launch gate delay and line delay with en tied high
# the first edge waits 1 ns for the starved taps to settle after the supply ramp.
{
    deck "launch with en tied high" high "$band" 1n "$estimate"
    echo ".control"
    echo "save v(ref) v(line_in) v(refs) v(fb)"
    echo "tran 0.5p $(calc "1.3e-9 + 1.2 * $estimate") 0 1p uic"
    echo "meas tran ref_first when v(ref)=$half rise=1 td=0.5n"
    echo "meas tran launch_first when v(line_in)=$half fall=1 td=0.5n"
    echo "meas tran refs_first when v(refs)=$half rise=1 td=0.5n"
    echo "meas tran fb_first when v(fb)=$half rise=1 td=$(calc "1e-9 + $estimate / 2")"
    echo "let gate = launch_first - ref_first"
    echo "let line = fb_first - refs_first"
    echo "let lag = refs_first - ref_first"
    echo "echo gate \$&gate"
    echo "echo line $band \$&line"
    echo "echo lag \$&lag"
    echo ".endc"
    echo ".end"
} > static.sp
run static
grep -E "^(gate|line) " static.log > points.txt
line=$(awk '$1 == "line" {print $3}' points.txt)
lag=$(awk '$1 == "lag" && NF == 2 {print $2}' static.log)
[ -n "$line" ] && [ -n "$lag" ] || { echo "no line delay in $SIGNOFF_DIR/static.log" >&2; exit 1; }

# races
# en and arm rise after the first reference edge, the second edge launches and the third is raced.
# late is read 150 ps after the raced edge reaches the detector.
count=0
race() {
    local tag=$1 period=$2
    count=$(( count + 1 ))
    {
        deck "race at T = $period" en "$band" 250p "$period"
        echo ".control"
        echo "save v(ref) v(en) v(arm) v(line_in) v(refs) v(fb) v(late)"
        echo "tran 0.5p $(calc "400e-12 + 2 * $period + $lag") 0 1p uic"
        echo "meas tran ref_first when v(ref)=$half rise=1 td=100p"
        echo "meas tran en_rise when v(en)=$half rise=1 td=150p"
        echo "meas tran arm_rise when v(arm)=$half rise=1 td=150p"
        echo "meas tran launch when v(line_in)=$half fall=1 td=150p"
        echo "meas tran ref_next when v(ref)=$half rise=1 td=$(calc "250e-12 + $period / 2")"
        echo "meas tran refs_next when v(refs)=$half rise=1 td=$(calc "250e-12 + $period / 2")"
        echo "meas tran fb_first when v(fb)=$half rise=1 td=$(calc "250e-12 + $period")"
        echo "meas tran late_level find v(late) at=$(calc "390e-12 + 2 * $period + $lag")"
        echo "let delay = fb_first - refs_next"
        echo "let level = late_level / $vdd"
        echo "let launch_after = launch - ref_next"
        echo "let en_delay = en_rise - ref_first"
        echo "let arm_delay = arm_rise - ref_first"
        echo "echo point $tag $period \$&delay \$&level \$&launch_after \$&en_delay \$&arm_delay"
        echo ".endc"
        echo ".end"
    } > race$count.sp
    run race$count
    grep "^point " race$count.log >> points.txt || { echo "no result in $SIGNOFF_DIR/race$count.log" >&2; exit 1; }
}

# the ends and 1 ps either side of the line delay, then the flip nearest T = D down to 2 ps
race minus10 "$(calc "1.1 * $line")"
race plus10 "$(calc "0.9 * $line")"
race fine "$(calc "$line - 1e-12")"
race fine "$(calc "$line + 1e-12")"
for step in 1 2 3 4 5 6 7 8; do
    period=$(python3 -c "$program" next points.txt)
    [ -n "$period" ] || break
    race fine "$period"
done

python3 -c "$program" figures points.txt
echo "run_seconds = $(( $(date +%s) - begin ))"
