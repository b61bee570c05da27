#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

signoff=${SIGNOFF:-signoff}
parallel=${CROSSINGS_JOBS:-2}
results=${CROSSINGS_RESULTS:-build/crossings}
record=${CROSSINGS_RECORD:-runs/crossings.md}
configs=build
default_benches=(divider race lockdet refmon detector line pfd pump trim combiner)

# crossings of process, supply, temperature and passives
crossings=(slow_cold fast_hot slow_passives fast_passives)
declare -A corner=([slow_cold]=ss [fast_hot]=ff [slow_passives]=ss [fast_passives]=ff)
declare -A settings=(
    [slow_cold]="temp=-40"
    [fast_hot]="temp=125 vdd=0.665"
    [slow_passives]="rscale=0.8 cscale=0.8"
    [fast_passives]="rscale=1.2 cscale=1.2"
)
declare -A condition=(
    [slow_cold]="SS, -40 °C, 0.665 V, passives 1.2"
    [fast_hot]="FF, 125 °C, 0.665 V, passives 0.8"
    [slow_passives]="SS, 125 °C, 0.665 V, passives 0.8"
    [fast_passives]="FF, -40 °C, 0.735 V, passives 1.2"
)

# scratch configuration with a corner for the crossing
configuration() {
    local crossing=$1 name=crossing_$1
    mkdir -p "$configs/$name"
    sed 's/^include = \[/name = "'"$name"'"\ninclude = [/' signoff/sendclock.toml > "$configs/$name/$name.toml"
    python3 - "$crossing" "${corner[$crossing]}" ${settings[$crossing]} >> "$configs/$name/$name.toml" <<'PYTHON'
import sys
import tomllib

crossing, base, *settings = sys.argv[1:]
with open("signoff/sendclock.toml", "rb") as file:
    includes = tomllib.load(file).get("include", [])
corners = []
for path in includes:
    with open(path, "rb") as file:
        corners += tomllib.load(file).get("corner", [])
found = [entry for entry in corners if entry["name"] == base]
if len(found) != 1:
    sys.exit(f"corner {base} found {len(found)} times in the configuration")

entry = dict(found[0])
params = dict(entry.get("params", {}))
for setting in settings:
    key, value = setting.split("=")
    if key in ("vdd", "temp"):
        entry[key] = float(value)
    else:
        params[key] = float(value)

print()
print("[[corner]]")
print(f'name = "{crossing}"')
print(f'process = "{entry["process"]}"')
print(f'vdd = {entry["vdd"]!r}')
print(f'temp = {entry["temp"]!r}')
print("params = { " + ", ".join(f"{key} = {value!r}" for key, value in params.items()) + " }")
PYTHON
}

configured_benches() {
    python3 - <<'PYTHON'
import tomllib

with open("signoff/sendclock.toml", "rb") as file:
    includes = tomllib.load(file).get("include", [])
for path in includes:
    with open(path, "rb") as file:
        for bench in tomllib.load(file).get("bench", []):
            print(bench["name"])
PYTHON
}

# figures, row verdicts and problems of one run folder
collect() {
    local dir=$1 bench rc line name status rest value unit limit
    local verdict='^([-+]?[0-9.]+([eE][-+]?[0-9]+)?)( ([^ (]+))? \((.*)\) at .+$'
    bench=$(cat "$dir/bench")
    rc=$(cat "$dir/rc" 2>/dev/null || echo missing)
    : > "$dir/figures.tsv"
    : > "$dir/rows.tsv"
    : > "$dir/problems"

    if [[ -s $dir/bench.log ]]; then
        awk '
            match($0, /^[ \t]*[A-Za-z_][A-Za-z0-9_.]*[ \t]*=[ \t]*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[ \t]*$/) {
                split($0, part, "=")
                gsub(/[ \t]/, "", part[1]); gsub(/[ \t]/, "", part[2])
                if (!(part[1] in seen)) order[++count] = part[1]
                seen[part[1]] = part[2]
            }
            END { for (i = 1; i <= count; i++) printf "%s\t%s\n", order[i], seen[order[i]] }
        ' "$dir/bench.log" > "$dir/figures.tsv"
    else
        echo "no simulation log" >> "$dir/problems"
    fi
    [[ -s $dir/bench.log && ! -s $dir/figures.tsv ]] && echo "no figure in the simulation log" >> "$dir/problems"

    if [[ ! -f $dir/signoff.out ]]; then
        echo "no signoff output" >> "$dir/problems"
    else
        while IFS= read -r line; do
            if [[ $line =~ ^row\ ([A-Za-z0-9_]+),\ ([^:]+):\ (.*)$ ]]; then
                name=${BASH_REMATCH[1]} status=${BASH_REMATCH[2]} rest=${BASH_REMATCH[3]}
                case $status in
                    "met on the schematic"|"missed on the schematic")
                        if [[ $rest =~ $verdict ]]; then
                            value=${BASH_REMATCH[1]} unit=${BASH_REMATCH[4]} limit=${BASH_REMATCH[5]}
                            printf '%s\t%s\t%s\t%s\n' "$name" "${status%% *}" "$value" "${unit:+$unit, }$limit" >> "$dir/rows.tsv"
                        else
                            echo "unparsed row: $line" >> "$dir/problems"
                        fi ;;
                    *)
                        printf '%s\t%s\t\t\n' "$name" "$status" >> "$dir/rows.tsv"
                        echo "$line" >> "$dir/problems" ;;
                esac
            elif [[ $line =~ ^row\  ]]; then
                echo "unparsed row: $line" >> "$dir/problems"
            elif [[ $line =~ ^$bench\ [^:]*:\ [A-Za-z_][A-Za-z0-9_.]*=  || $line =~ ^Not\ a\ sign-off\. ]]; then
                :
            elif [[ -n $line ]]; then
                echo "$line" >> "$dir/problems"
            fi
        done < "$dir/signoff.out"
    fi

    case $rc in
        0) grep -q $'\tmissed\t' "$dir/rows.tsv" && echo "signoff exit 0 with a missed row" >> "$dir/problems" ;;
        1) grep -q $'\tmissed\t' "$dir/rows.tsv" || [[ -s $dir/problems ]] ||
               echo "signoff exit 1 without a missed row or a reason" >> "$dir/problems" ;;
        *) echo "signoff exit $rc" >> "$dir/problems" ;;
    esac
    [[ ! -s $dir/problems ]] && ! grep -q $'\tmissed\t' "$dir/rows.tsv"
}

refused_setting() {
    sed -n 's/^SIGNOFF ERROR: the deck of bench .* never uses {\(rscale\|cscale\)}, .*/\1/p' "$1"
}

run_one() {
    local bench=$1 crossing=$2 name=crossing_$2 dir=$results/$1/$2 start rc log setting
    local -a at=()
    rm -rf "$dir"
    mkdir -p "$dir"
    echo "$bench" > "$dir/bench"
    git rev-parse --short HEAD > "$dir/commit" 2>/dev/null || echo unknown > "$dir/commit"
    [[ -n $(git status --porcelain 2>/dev/null) ]] && touch "$dir/uncommitted"

    for setting in ${settings[$crossing]}; do at+=(--at "$setting"); done
    echo "${corner[$crossing]}" > "$dir/corner"
    start=$(date +%s.%N)
    "$signoff" sim "$configs/$name/$name.toml" "$bench" --corner "${corner[$crossing]}" "${at[@]}" > "$dir/signoff.out" 2>&1
    rc=$?

    # rerun at the crossing's own corner, because signoff refuses rscale or cscale for a deck
    # that never names them, even where its cells use them
    if [[ $rc -eq 2 && -n $(refused_setting "$dir/signoff.out") ]]; then
        mv "$dir/signoff.out" "$dir/refused.out"
        echo "$crossing" > "$dir/corner"
        start=$(date +%s.%N)
        "$signoff" sim "$configs/$name/$name.toml" "$bench" --corner "$crossing" > "$dir/signoff.out" 2>&1
        rc=$?
    fi
    echo "$rc" > "$dir/rc"
    awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { printf "%.0f\n", end - start }' > "$dir/seconds"

    # keep the log, since the next run of this bench empties its folder
    log=$(find "build/signoff/$name.sim.$bench/spec/$bench" -mindepth 2 -maxdepth 2 \( -name run.log -o -name command.log \) -newer "$dir/commit" 2>/dev/null | head -2)
    if [[ $(printf '%s' "$log" | grep -c .) -eq 1 ]]; then
        cp "$log" "$dir/bench.log"
        md5sum < "$(dirname "$log")/cells.spice" | cut -c1-8 > "$dir/netlist"
    fi

    collect "$dir"
    echo "$bench $crossing: exit $rc, $(cat "$dir/seconds") s at corner $(cat "$dir/corner")"
    [[ -s $dir/problems ]] && sed 's/^/    /' "$dir/problems"
    return 0
}

cell() {
    local dir=$1 figure=$2
    awk -F'\t' -v figure="$figure" '$1 == figure { v = $2 + 0; printf (v == int(v) && v < 1e6 && v > -1e6) ? "%d" : "%.5g", v }' "$dir/figures.tsv"
}

row_cell() {
    local dir=$1 row=$2
    awk -F'\t' -v row="$row" '$1 == row { if ($3 != "") printf "%.5g %s", $3 + 0, $2; else printf "%s", $2 }' "$dir/rows.tsv"
}
write_record() {
    local -a benches=("$@")
    local bench crossing dir figure row header rule line commits limit setting
    local -a configured=() unlisted=()

    mapfile -t configured < <(configured_benches)
    for dir in "$results"/*/*/; do
        [[ -f $dir/bench ]] && collect "${dir%/}" > /dev/null
    done

    {
        echo "# Crossings"
        echo
        echo "Every block's shortest bench is run once, outside CI, at the four crossings of process, supply and temperature that the specification's ranges allow. \`bash benches/crossings.sh\` (\`make crossings\`) runs \`signoff sim\` on a scratch copy of signoff/sendclock.toml for each crossing, with the options below, and writes this record. Every figure is from the schematic. Wall time is that of the whole \`signoff sim\` call, one ngspice thread a run, with two runs at a time on the machine's shared 8 cores. Each table gives the commit checked out for each run, \"with uncommitted changes\" where \`git status --porcelain\` listed any, and the first eight hex digits of the MD5 sum of the cell netlist that signoff assembled, so runs on different netlists can be told apart."
        echo
        echo "| Crossing | Models, temperature, supply, passives | Options |"
        echo "|---|---|---|"
        for crossing in "${crossings[@]}"; do
            line="--corner ${corner[$crossing]}"
            for setting in ${settings[$crossing]}; do line+=" --at $setting"; done
            echo "| $crossing | ${condition[$crossing]} | \`$line\` |"
        done
        echo
        echo "signoff refuses an rscale or cscale setting for a deck that never names the parameter, even where the deck's cells use it. Such a bench runs instead at a corner named for the crossing, which the scratch copy adds with the same models, temperature, supply and passives (cwire and vtsigma as at the corner in the options), and its table gives that corner."

        echo
        echo "| Bench | Rows missed | Crossings that did not run cleanly |"
        echo "|---|---|---|"
        for bench in "${benches[@]}"; do
            if ! compgen -G "$results/$bench/*/rc" > /dev/null; then
                echo "| $bench | not run | |"
                continue
            fi
            line=$(for crossing in "${crossings[@]}"; do
                awk -F'\t' -v crossing="$crossing" '$2 == "missed" { print $1 " at " crossing }' "$results/$bench/$crossing/rows.tsv" 2>/dev/null
            done | paste -sd ';' | sed 's/;/, /g')
            rule=$(for crossing in "${crossings[@]}"; do
                dir=$results/$bench/$crossing
                [[ -f $dir/rc ]] || { echo "$crossing (not run)"; continue; }
                [[ -s $dir/problems ]] && echo "$crossing"
            done | paste -sd ';' | sed 's/;/, /g')
            echo "| $bench | ${line:-none} | ${rule:-none} |"
        done

        for bench in "${benches[@]}"; do
            echo
            echo "## $bench"
            echo
            if ! compgen -G "$results/$bench/*/rc" > /dev/null; then
                echo "Not run."
                continue
            fi

            header="| Figure |"
            rule="|---|"
            for crossing in "${crossings[@]}"; do header+=" $crossing |"; rule+="---|"; done
            echo "$header"
            echo "$rule"

            for row in $(cat "$results/$bench"/*/rows.tsv 2>/dev/null | cut -f1 | awk '!seen[$0]++'); do
                limit=$(cat "$results/$bench"/*/rows.tsv | awk -F'\t' -v row="$row" '$1 == row && $4 != "" { print $4; exit }')
                line="| row $row${limit:+ ($limit)} |"
                for crossing in "${crossings[@]}"; do
                    dir=$results/$bench/$crossing
                    if [[ -f $dir/rows.tsv ]]; then line+=" $(row_cell "$dir" "$row") |"; else line+=" not run |"; fi
                done
                echo "$line"
            done

            line="| wall time (s) |"
            for crossing in "${crossings[@]}"; do
                line+=" $(cat "$results/$bench/$crossing/seconds" 2>/dev/null || echo "not run") |"
            done
            echo "$line"

            line="| commit |"
            for crossing in "${crossings[@]}"; do
                dir=$results/$bench/$crossing
                line+=" $(cat "$dir/commit" 2>/dev/null)$([[ -f $dir/uncommitted ]] && echo " with uncommitted changes") |"
            done
            echo "$line"

            line="| netlist |"
            for crossing in "${crossings[@]}"; do
                line+=" $(cat "$results/$bench/$crossing/netlist" 2>/dev/null) |"
            done
            echo "$line"

            line="| corner |"
            for crossing in "${crossings[@]}"; do
                line+=" $(cat "$results/$bench/$crossing/corner" 2>/dev/null) |"
            done
            echo "$line"

            for figure in $(cat "$results/$bench"/*/figures.tsv 2>/dev/null | cut -f1 | awk '!seen[$0]++'); do
                line="| $figure |"
                for crossing in "${crossings[@]}"; do
                    dir=$results/$bench/$crossing
                    line+=" $([[ -f $dir/figures.tsv ]] && cell "$dir" "$figure") |"
                done
                echo "$line"
            done

            for crossing in "${crossings[@]}"; do
                dir=$results/$bench/$crossing
                [[ -s $dir/problems ]] || continue
                echo
                echo "At $crossing, $bench did not run cleanly (signoff exit $(cat "$dir/rc" 2>/dev/null || echo missing)):"
                echo
                sed 's/^/- /' "$dir/problems"
            done
        done

        for bench in "${configured[@]}"; do
            [[ $bench == loop ]] && continue
            [[ " ${benches[*]} " == *" $bench "* ]] || unlisted+=("$bench")
        done
        if (( ${#unlisted[@]} )); then
            echo
            echo "## Benches not in the list"
            echo
            echo "The configuration also holds these benches, which were not run at the crossings: ${unlisted[*]}."
        fi
    } > "$record"
}

self_test() {
    local scratch failures=0 dir configs
    scratch=$(mktemp -d)
    configs=$scratch
    trap 'rm -rf "$scratch"' RETURN

    expect() {
        local what=$1 got=$2 want=$3
        if [[ $got == "$want" ]]; then
            echo "pass: $what"
        else
            echo "FAIL: $what: got [$got], expected [$want]"
            failures=$((failures + 1))
        fi
    }

    fake() {
        dir=$scratch/$1
        mkdir -p "$dir"
        echo divider > "$dir/bench"
        echo "$2" > "$dir/rc"
    }

    # a clean run with known figures
    fake met 0
    printf '%s\n' "divider ss temp=-40.0: ratio=3.9989, count_ok=1 and 3 more" \
        "row divider_ratio, met on the schematic: 3.99892 (at least 3.99, at most 4.01) at ss temp=-40.0" \
        "row divider_count, met on the schematic: 1 (at least 0.5) at ss temp=-40.0" \
        "Not a sign-off. Schematic of divider; runs in build/signoff/x/spec" > "$dir/signoff.out"
    printf '%s\n' "Total analysis time (seconds) = 19.7997" "No. of Data Rows : 11333" \
        "fast_ref1           =   1.81864e-09" "ratio               =  3.99892e+00" \
        "f0c                 =  -3.470000e-07" "count_ok            =  1.00000e+00" > "$dir/bench.log"
    collect "$dir"
    expect "clean run passes" "$?" 0
    expect "figure names in order" "$(cut -f1 "$dir/figures.tsv" | paste -sd ' ')" "fast_ref1 ratio f0c count_ok"
    expect "ratio value" "$(cell "$dir" ratio)" 3.9989
    expect "negative value" "$(cell "$dir" f0c)" -3.47e-07
    expect "edge time" "$(cell "$dir" fast_ref1)" 1.8186e-09
    expect "integer figure" "$(cell "$dir" count_ok)" 1
    expect "row met" "$(row_cell "$dir" divider_ratio)" "3.9989 met"
    expect "row limit" "$(awk -F'\t' '$1 == "divider_ratio" { print $4 }' "$dir/rows.tsv")" "at least 3.99, at most 4.01"
    expect "no problem" "$(cat "$dir/problems")" ""

    # rows with a unit
    fake unit 1
    printf '%s\n' "row ref_monitor_trip, met on the schematic: 5.60504 ns (at least 2.5, at most 6) at slow_passives" \
        "row pfd_lock_offset, missed on the schematic: -1.51924 ps (at least -1.5, at most 1.5) at ss temp=-40.0" > "$dir/signoff.out"
    echo "trip_ns = 5.60504" > "$dir/bench.log"
    collect "$dir"
    expect "row with a unit" "$(row_cell "$dir" ref_monitor_trip)" "5.605 met"
    expect "unit in the limit" "$(awk -F'\t' '$1 == "ref_monitor_trip" { print $4 }' "$dir/rows.tsv")" "ns, at least 2.5, at most 6"
    expect "negative row value" "$(row_cell "$dir" pfd_lock_offset)" "-1.5192 missed"

    # a missed row fails
    fake missed 1
    printf '%s\n' "row divider_ratio, missed on the schematic: 4.02 (at least 3.99, at most 4.01) at ff" > "$dir/signoff.out"
    echo "ratio = 4.02" > "$dir/bench.log"
    collect "$dir"
    expect "missed row fails" "$?" 1
    expect "row missed" "$(row_cell "$dir" divider_ratio)" "4.02 missed"
    expect "missed row alone is no problem" "$(cat "$dir/problems")" ""

    # a run that gave no value
    fake unmeasured 1
    printf '%s\n' "divider ss: the measure ratio found nothing, and other figures rest on it; see run.log" \
        "row divider_ratio, not measured: 1 of 1 runs gave no value" > "$dir/signoff.out"
    echo "ratio = 4.0" > "$dir/bench.log"
    collect "$dir"
    expect "unmeasured run fails" "$?" 1
    expect "unmeasured row" "$(row_cell "$dir" divider_ratio)" "not measured"
    expect "reason kept" "$(head -1 "$dir/problems")" "divider ss: the measure ratio found nothing, and other figures rest on it; see run.log"

    # garbled input
    fake garbled 0
    printf '%s\n' "row divider_ratio met 3.99" "row divider_count, met on the schematic: one (at least 0.5) at ss" > "$dir/signoff.out"
    echo "ratio = 3.99" > "$dir/bench.log"
    collect "$dir"
    expect "garbled rows fail" "$?" 1
    expect "garbled rows reported" "$(grep -c '^unparsed row' "$dir/problems")" 2

    # missing log, output and exit code
    fake nolog 0
    echo "row divider_count, met on the schematic: 1 (at least 0.5) at ss" > "$dir/signoff.out"
    collect "$dir"
    expect "missing log fails" "$?" 1
    fake nooutput 0
    echo "ratio = 3.99" > "$dir/bench.log"
    collect "$dir"
    expect "missing signoff output fails" "$?" 1
    fake emptylog 0
    echo "row divider_count, met on the schematic: 1 (at least 0.5) at ss" > "$dir/signoff.out"
    echo "Total analysis time (seconds) = 1" > "$dir/bench.log"
    collect "$dir"
    expect "log without figures fails" "$?" 1
    fake noexit 0
    echo "ratio = 3.99" > "$dir/bench.log"
    echo "row divider_count, met on the schematic: 1 (at least 0.5) at ss" > "$dir/signoff.out"
    rm "$dir/rc"
    collect "$dir"
    expect "missing exit code fails" "$?" 1
    fake silent 1
    echo "row divider_count, met on the schematic: 1 (at least 0.5) at ss" > "$dir/signoff.out"
    echo "ratio = 3.99" > "$dir/bench.log"
    collect "$dir"
    expect "exit 1 without a reason fails" "$?" 1

    # configuration errors
    fake refused 2
    echo "SIGNOFF ERROR: the deck of bench divider never uses {cscale}, which this row or its corners set" > "$dir/signoff.out"
    echo "ratio = 3.99" > "$dir/bench.log"
    collect "$dir"
    expect "configuration error fails" "$?" 1
    expect "refused setting" "$(refused_setting "$dir/signoff.out")" cscale
    echo "SIGNOFF ERROR: there is no bench divider" > "$dir/signoff.out"
    expect "other error refuses nothing" "$(refused_setting "$dir/signoff.out")" ""

    # crossing corners
    expect "slow passives corner" "$(configuration slow_passives && sed -n '/^name = "slow_passives"/,$p' $scratch/crossing_slow_passives/crossing_slow_passives.toml | paste -sd ' ')" \
        'name = "slow_passives" process = "ss" vdd = 0.665 temp = 125 params = { rscale = 0.8, cscale = 0.8, cwire = 1.5e-16, vtsigma = 0.015 }'
    expect "fast hot corner" "$(configuration fast_hot && sed -n '/^name = "fast_hot"/,$p' $scratch/crossing_fast_hot/crossing_fast_hot.toml | paste -sd ' ')" \
        'name = "fast_hot" process = "ff" vdd = 0.665 temp = 125.0 params = { rscale = 0.8, cscale = 0.8, cwire = 1.5e-16, vtsigma = 0.015 }'

    echo "$failures failed"
    (( failures == 0 ))
}

case ${1:-} in
    --test) self_test; exit ;;
    --report) write_record "${default_benches[@]}"; exit 0 ;;
esac

benches=("$@")
(( ${#benches[@]} )) || benches=("${default_benches[@]}")
read -ra selected <<< "${CROSSINGS:-${crossings[*]}}"
for crossing in "${selected[@]}"; do
    [[ -n ${corner[$crossing]:-} ]] || { echo "no crossing named $crossing" >&2; exit 1; }
    configuration "$crossing" || { echo "no configuration for $crossing" >&2; exit 1; }
done

# two runs at a time at most, because other work shares the cores
for bench in "${benches[@]}"; do
    for crossing in "${selected[@]}"; do
        while (( $(jobs -rp | wc -l) >= parallel )); do wait -n; done
        run_one "$bench" "$crossing" &
    done
done
wait

listed=("${default_benches[@]}")
for bench in "${benches[@]}"; do
    [[ " ${listed[*]} " == *" $bench "* ]] || listed+=("$bench")
done
write_record "${listed[@]}"
echo "record written to $record"

failed=0
for bench in "${benches[@]}"; do
    for crossing in "${selected[@]}"; do
        dir=$results/$bench/$crossing
        [[ ! -s $dir/problems ]] && ! grep -q $'\tmissed\t' "$dir/rows.tsv" 2>/dev/null || failed=1
    done
done
exit $failed
