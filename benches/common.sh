# sourced by the command benches, which run from the project root with set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# tie cell names for VALUE in WIDTH bits, most significant first
bits() {
    local value=$1 width=$2 words="" bit
    for (( bit = width - 1; bit >= 0; bit-- )); do
        if (( value >> bit & 1 )); then words="$words high"; else words="$words low"; fi
    done
    echo "${words# }"
}

# user and system time of the waited-for children of this shell or of the process PID, grandchildren included
cpu_seconds() {
    local stat
    read -r -a stat < "/proc/${1:-$$}/stat"
    echo $(( (stat[15] + stat[16]) / $(getconf CLK_TCK) ))
}

# block measurements and the model at this corner into model/, as the model bench runs them, for the
# whole model or its loop part alone
model_bench() {
    mkdir -p model
    (cd "$root" && SIGNOFF_DIR="$SIGNOFF_DIR/model" bash benches/model.sh "${1:-whole}") > model.log 2>&1 \
        || { tail -20 model.log >&2; return 1; }
}

# waits for every job given, and fails if any of them failed
wait_all() {
    local failed=0 job
    for job in "$@"; do
        wait "$job" || failed=1
    done
    return $failed
}

spiceinit() {
    printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
}

# ASAP7 runs can abort with exit code 0 and a failed meas keeps its old value, so every deck ends
# on an echo of done and any error voids the run
spice_run() {
    ngspice -b "$1.sp" > "$1.log" 2> "$1.err" || true
    if grep -qi "error\|too small\|aborted\|failed!" "$1.log" "$1.err" || ! grep -q "^done$" "$1.log"; then
        echo "ngspice did not finish $1 cleanly, see $SIGNOFF_DIR/$1.log and $1.err" >&2
        return 1
    fi
}
