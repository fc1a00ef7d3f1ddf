#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit

usage() {
    cat <<'EOF'
usage: benches/main_job.sh [-j N] [--cells LIST] [--report FILE] [--note TEXT]
       benches/main_job.sh --summary-only COLD_REPORTS WARM_REPORTS JOBS COLD_WALL WARM_WALL

Times `nejit run` over every ready corner from an empty cache, then again on
the warm cache, and writes the figures to FILE.
EOF
}

fail() {
    echo "main_job: $*" >&2
    exit 1
}

# counts of a run.txt
# prints "ran cached merged failed cpu" from the line that closes the report
ngspice_counts() {
    local file=$1 last
    [ -f "$file" ] || fail "$file is missing"
    last=$(tail -n 1 "$file")
    local pattern='^ngspice: ([0-9]+) ran, ([0-9]+) cached, ([0-9]+) merged, ([0-9]+) failed, ([0-9]+(\.[0-9]+)?) CPU s$'
    [[ $last =~ $pattern ]] || fail "$file does not end with an ngspice line that can be read: '$last'"
    echo "${BASH_REMATCH[1]} ${BASH_REMATCH[2]} ${BASH_REMATCH[3]} ${BASH_REMATCH[4]} ${BASH_REMATCH[5]}"
}

# corners of a run
ran_corners() {
    local file=$1 corners
    corners=$(sed -n 's/^corner \([^ ]*\): characterised, .*/\1/p' "$file")
    [ -n "$corners" ] || fail "$file names no characterised corner"
    echo "$corners"
}

# per corner figures
# prints "temperature cells wall cpu" from the cell lines of one characterise report
corner_figures() {
    local file=$1 corner=$2
    [ -f "$file" ] || fail "$file is missing"
    local header="^# corner $corner \\(([0-9.]+) V, (-?[0-9.]+) C\\)"
    local cell="^([^ ]+) $corner: ([0-9]+) table points evaluated in ([0-9]+) s, ([0-9]+) s of ngspice CPU$"
    local temperature="" cells=0 wall=0 cpu=0 line
    while IFS= read -r line; do
        if [[ $line =~ $header ]]; then
            temperature=${BASH_REMATCH[2]}
        elif [[ $line == *" $corner: "* && $line != " "* && $line != "#"* && $line != corner* ]]; then
            [[ $line =~ $cell ]] || fail "$file: cell line that can't be read: '$line'"
            cells=$((cells + 1))
            wall=$((wall + BASH_REMATCH[3]))
            cpu=$((cpu + BASH_REMATCH[4]))
        fi
    done <"$file"
    [ -n "$temperature" ] || fail "$file has no '# corner $corner' line"
    [ "$cells" -gt 0 ] || fail "$file gives no CPU for any cell"
    echo "$temperature $cells $wall $cpu"
}

# caveat lines of a run
# every hot corner must carry its statement, so a corner above 125 C without one fails
caveats() {
    local folder=$1 corner temperature rest
    for corner in $(ran_corners "$folder/run.txt"); do
        local file="$folder/characterise_run_$corner.txt"
        read -r temperature rest < <(corner_figures "$file" "$corner") || fail "$file can't be read"
        if awk -v t="$temperature" 'BEGIN { exit !(t > 125) }' && ! grep -q '^# models extrapolated' "$file"; then
            fail "$file: corner $corner runs at $temperature C and carries no '# models extrapolated' line"
        fi
    done
    cat "$folder"/*.txt | grep '^# models extrapolated' | awk '!seen[$0]++' || true
}

# figures of a cold and a warm run
summary() {
    local cold=$1 warm=$2 jobs=$3 cold_wall=$4 warm_wall=$5
    local counts ran cached merged failed cpu
    counts=$(ngspice_counts "$cold/run.txt")
    read -r ran cached merged failed cpu <<<"$counts"
    [ "$failed" -eq 0 ] || fail "cold run: $failed ngspice jobs failed"
    awk -v cpu="$cpu" 'BEGIN { exit !(cpu > 0) }' || fail "cold run: ngspice CPU is $cpu s"
    local warm_counts warm_ran warm_cached warm_merged warm_failed warm_cpu
    warm_counts=$(ngspice_counts "$warm/run.txt")
    read -r warm_ran warm_cached warm_merged warm_failed warm_cpu <<<"$warm_counts"
    [ "$warm_ran" -eq 0 ] || fail "warm run: $warm_ran decks ran, the cache should have served every one"
    [ "$warm_failed" -eq 0 ] || fail "warm run: $warm_failed ngspice jobs failed"

    awk -v jobs="$jobs" -v cold="$cold_wall" -v warm="$warm_wall" -v cpu="$cpu" 'BEGIN {
        if (jobs <= 0 || cold <= 0) { print "cores and cold wall time must be positive" > "/dev/stderr"; exit 1 }
        share = cpu / jobs
        printf "%-32s %d\n", "cores used", jobs
        printf "%-32s %.1f s (%.1f min)\n", "cold wall", cold, cold / 60
        printf "%-32s %.1f s\n", "ngspice CPU", cpu
        printf "%-32s %.1f s\n", "CPU / cores", share
        printf "%-32s %.3f\n", "cold wall / (CPU / cores)", cold / share
        printf "%-32s %.1f s\n", "warm wall", warm
        printf "%-32s %.4f\n", "warm / cold", warm / cold
        printf "%-32s %.3f\n", "CPU-hours", cpu / 3600
    }' || fail "figures can't be worked out"
    printf '%-32s %d ran, %d cached, %d merged, %d failed\n' "ngspice jobs, cold run" "$ran" "$cached" "$merged" "$failed"
    printf '%-32s %d ran, %d cached, %d merged, %d failed\n' "ngspice jobs, warm run" "$warm_ran" "$warm_cached" "$warm_merged" "$warm_failed"

    echo
    echo "by corner, cold run (the cell lines of characterise_run_CORNER.txt)"
    printf '%-16s %12s %6s %10s %10s\n' corner temperature cells "wall s" "CPU s"
    local corner temperature cells wall corner_cpu
    for corner in $(ran_corners "$cold/run.txt"); do
        read -r temperature cells wall corner_cpu < <(corner_figures "$cold/characterise_run_$corner.txt" "$corner") || fail "corner $corner can't be read"
        printf '%-16s %10s C %6d %10d %10d\n' "$corner" "$temperature" "$cells" "$wall" "$corner_cpu"
    done
}

# words of the command, quoted where they hold a space
quoted() {
    local word out=()
    for word in "$@"; do
        if [[ $word == *[[:space:]]* ]]; then out+=("'$word'"); else out+=("$word"); fi
    done
    echo "${out[*]}"
}

if [ "${1:-}" = "--summary-only" ]; then
    [ $# -eq 6 ] || { usage >&2; exit 2; }
    figures=$(summary "$2" "$3" "$4" "$5" "$6")
    caveats "$2"
    echo "$figures"
    exit 0
fi

# options
made_by=$(quoted benches/main_job.sh "$@")
jobs=$(nproc)
cells=cells/all.list
report=""
note=""
while [ $# -gt 0 ]; do
    case $1 in
        -j) jobs=${2:?-j needs a count}; shift 2 ;;
        --cells) cells=${2:?--cells needs a list}; shift 2 ;;
        --report) report=${2:?--report needs a file}; shift 2 ;;
        --note) note=${2:?--note needs a text}; shift 2 ;;
        -h | --help) usage; exit 0 ;;
        *) usage >&2; exit 2 ;;
    esac
done
[[ $jobs =~ ^[1-9][0-9]*$ ]] || fail "-j takes a positive count, not '$jobs'"
[ -f "$cells" ] || fail "cell list $cells is missing"
cells=$(realpath "$cells")
if [ -n "$report" ]; then
    mkdir -p "$(dirname "$report")"
    report=$(realpath "$report")
fi

root=$(realpath "$(dirname "$0")/..")
cd "$root"
for tool in cargo ngspice; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# build
cargo build --release --locked
nejit=$root/${CARGO_TARGET_DIR:-target}/release/nejit
[ -x "$nejit" ] || fail "no release binary at $nejit"

# work folder
scratch=$(mktemp -d "${TMPDIR:-/tmp}/nejit_bench.XXXXXX")
case $scratch/ in
    "$root"/*) fail "work folder $scratch lies inside the repository" ;;
esac
echo "work folder $scratch (removed when the benchmark passes)" >&2

# timed runs
# the cold and warm runs share the cache, each with its own outputs and pending list
timed_run() {
    local name=$1 started finished
    cp signoff/pending "$scratch/pending_$name"
    echo "$name run: started $(date '+%H:%M:%S'), log $scratch/$name.log" >&2
    cut -d ' ' -f 1-3 /proc/loadavg >"$scratch/$name.load"
    started=$EPOCHREALTIME
    if ! "$nejit" -j "$jobs" --build "$scratch/build" run --corners corners --cells "$cells" \
        --out "$scratch/lib_$name" --pending "$scratch/pending_$name" --reports "$scratch/reports_$name" >"$scratch/$name.log" 2>&1; then
        tail -n 20 "$scratch/$name.log" >&2
        fail "$name run failed, see $scratch/$name.log"
    fi
    finished=$EPOCHREALTIME
    cut -d " " -f 1-3 /proc/loadavg >>"$scratch/$name.load"
    awk -v a="$started" -v b="$finished" 'BEGIN { printf "%.1f\n", b - a }' >"$scratch/$name.wall"
    echo "$name run: $(cat "$scratch/$name.wall") s" >&2
}
timed_run cold
timed_run warm

# same libraries
[ -n "$(find "$scratch/lib_cold" -name '*.lib')" ] || fail "cold run wrote no library"
diff -r "$scratch/lib_cold" "$scratch/lib_warm" >&2 || fail "libraries of the cold and warm runs differ"

# report
figures=$(summary "$scratch/reports_cold" "$scratch/reports_warm" "$jobs" "$(cat "$scratch/cold.wall")" "$(cat "$scratch/warm.wall")")
body=$(
    echo "# made by: $made_by"
    caveats "$scratch/reports_cold"
    [ -z "$note" ] || echo "$note"
    dirty=""
    [ -z "$(git status --porcelain --untracked-files=no)" ] || dirty=", with uncommitted changes"
    echo "nejit at commit $(git rev-parse --short HEAD)$dirty, built with cargo build --release --locked"
    echo "cells $(realpath --relative-to="$root" "$cells"): $(grep -v '^#' "$cells" | xargs)"
    echo "corners run: $(ran_corners "$scratch/reports_cold/run.txt" | xargs)"
    echo "cores allowed $(sed -n 's/^Cpus_allowed_list:[[:space:]]*//p' /proc/self/status), nproc $(nproc), $(nproc --all) online, $(sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -n 1)"
    echo "load average (1, 5, 15 min) at the start and end of the cold run: $(head -n 1 "$scratch/cold.load"), then $(tail -n 1 "$scratch/cold.load")"
    echo "$(ngspice -v 2>/dev/null | sed -n 's/^\*\* \(ngspice-[^ ]*\).*/\1/p' | head -n 1), one thread a run"
    echo
    echo "$figures"
)
if grep -nE '/(tmp|work|opt)(/|\b)' <<<"$body" >&2; then
    fail "report names a path of this machine"
fi
echo "$body"
[ -z "$report" ] || echo "$body" >"$report"
rm -rf "$scratch"
