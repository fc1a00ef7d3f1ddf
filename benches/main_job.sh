#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit nullglob

usage() {
    cat <<'EOF'
usage: benches/main_job.sh [-j N] [--cells LIST] [--report FILE] [--note TEXT] [--full-reports DIR]
       benches/main_job.sh --summary-only COLD_REPORTS WARM_REPORTS CORES COLD_WALL WARM_WALL [--full-reports DIR]
       benches/main_job.sh --committed-only DIR CORNER...

Times `nejit run` over every ready corner from an empty cache, then again on
the warm cache, and writes the figures to FILE. With --full-reports, the
ngspice CPU that the committed characterisation reports in DIR give for the
same corners is added, and --committed-only gives that figure alone.
EOF
}

fail() {
    echo "main_job: $*" >&2
    exit 1
}

ngspice_line='^ngspice: ([0-9]+) ran, ([0-9]+) cached, ([0-9]+) merged, ([0-9]+) failed, ([0-9]+\.[0-9]) CPU s$'

positive() {
    local value=$1 name=$2
    [[ $value =~ ^[0-9]+(\.[0-9]+)?$ ]] && awk -v v="$value" 'BEGIN { exit !(v > 0) }' ||
        fail "$name must be a positive number, not '$value'"
}

# counts of a run
# prints "ran cached merged failed cpu" from the line that closes run.txt
run_counts() {
    local file=$1 last
    [ -f "$file" ] || fail "$file is missing"
    last=$(tail -n 1 "$file")
    [[ $last =~ $ngspice_line ]] || fail "$file does not end with an ngspice line that can be read: '$last'"
    echo "${BASH_REMATCH[1]} ${BASH_REMATCH[2]} ${BASH_REMATCH[3]} ${BASH_REMATCH[4]} ${BASH_REMATCH[5]}"
}

# corners of a run
run_corners() {
    local file=$1 corners
    [ -f "$file" ] || fail "$file is missing"
    grep -qx 'left out: none' "$file" || fail "$file left cells out or has no 'left out: none' line"
    corners=$(sed -n 's/^corner \([^ ]*\): characterised, .*/\1/p' "$file")
    [ -n "$corners" ] || fail "$file names no characterised corner"
    echo "$corners"
}

skipped_corners() {
    local corners
    corners=$(sed -n 's/^corner \([^ ]*\): skipped, .*/\1/p' "$1" | xargs)
    echo "${corners:-none}"
}

# figures of one characterise report
# prints "temperature cells wall cell_cpu closing_cpu", the last "none" for a
# report that stops before its ngspice line
corner_figures() {
    local file=$1 corner=$2
    [ -f "$file" ] || fail "$file is missing"
    local header="^# corner $corner \\(([0-9.]+) V, (-?[0-9.]+) C\\)"
    local cell="^([^ ]+) $corner: ([0-9]+) table points evaluated in ([0-9]+) s, ([0-9]+) s of ngspice CPU$"
    local temperature="" cells=0 wall=0 cpu=0 closing=none line
    while IFS= read -r line; do
        if [[ $line =~ $header ]]; then
            temperature=${BASH_REMATCH[2]}
        elif [[ $line == ngspice* ]]; then
            [[ $line =~ $ngspice_line ]] || fail "$file: ngspice line that can't be read: '$line'"
            closing=${BASH_REMATCH[5]}
        elif [[ -n $line && $line != " "* && $line != "#"* ]]; then
            [[ $line =~ $cell ]] || fail "$file: cell line that can't be read: '$line'"
            cells=$((cells + 1))
            wall=$((wall + BASH_REMATCH[3]))
            cpu=$((cpu + BASH_REMATCH[4]))
        fi
    done <"$file"
    [ -n "$temperature" ] || fail "$file has no '# corner $corner' line"
    [ "$cells" -gt 0 ] || fail "$file gives no CPU for any cell"

    # each cell line is rounded to 1 s and the ngspice line to 0.1 s
    if [ "$closing" != none ]; then
        awk -v a="$closing" -v b="$cpu" -v n="$cells" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= 0.5 * n + 0.05) }' ||
            fail "$file: its ngspice line gives $closing CPU s and its cell lines $cpu s"
    fi

    # the caveat of a corner above the kit's qualified 125 C
    if awk -v t="$temperature" 'BEGIN { exit !(t > 125) }'; then
        awk -v tail=" at $temperature C" '
            index($0, "# models extrapolated above ") == 1 && substr($0, length($0) - length(tail) + 1) == tail { found = 1 }
            END { exit !found }' "$file" ||
            fail "$file: corner $corner runs at $temperature C and carries no '# models extrapolated' line for it"
    fi
    echo "$temperature $cells $wall $cpu $closing"
}

# reports of one corner in a folder of committed reports
# the report of the corner's own name must be there
corner_reports() {
    local folder=$1 corner=$2 file
    [ -f "$folder/characterise_$corner.txt" ] || fail "$folder/characterise_$corner.txt is missing"
    echo "$folder/characterise_$corner.txt"
    for file in "$folder"/characterise_*_"$corner".txt; do
        echo "$file"
    done
}

caveats() {
    grep -h '^# models extrapolated' "$@" | awk '!seen[$0]++' || true
}

# path as the report shows it
shown() {
    local path=$1 root=$2 resolved
    resolved=$(realpath -m "$path")
    case $resolved/ in
        "$root"/*) realpath -m --relative-to="$root" "$resolved" ;;
        *) echo "$path" ;;
    esac
}

# figures of a cold and a warm run
summary() {
    local cold=$1 warm=$2 cores=$3 cold_wall=$4 warm_wall=$5 full=${6:-} full_shown=${7:-}
    [[ $cores =~ ^[1-9][0-9]*$ ]] || fail "cores must be a positive count, not '$cores'"
    positive "$cold_wall" "cold wall time"
    positive "$warm_wall" "warm wall time"

    local counts ran cached merged failed cpu
    counts=$(run_counts "$cold/run.txt")
    read -r ran cached merged failed cpu <<<"$counts"
    [ "$failed" -eq 0 ] || fail "cold run: $failed ngspice jobs failed"
    awk -v cpu="$cpu" 'BEGIN { exit !(cpu > 0) }' || fail "cold run: ngspice CPU is $cpu s"

    # by corner
    local corners corner figures temperature cells wall cell_cpu closing rows="" corner_sum=0 count=0
    corners=$(run_corners "$cold/run.txt")
    for corner in $corners; do
        figures=$(corner_figures "$cold/characterise_run_$corner.txt" "$corner")
        read -r temperature cells wall cell_cpu closing <<<"$figures"
        [ "$closing" != none ] || fail "$cold/characterise_run_$corner.txt does not end with an ngspice line"
        rows+=$(printf '%-16s %10s C %6d %10d %10.1f' "$corner" "$temperature" "$cells" "$wall" "$closing")$'\n'
        corner_sum=$(awk -v a="$corner_sum" -v b="$closing" 'BEGIN { printf "%.1f", a + b }')
        count=$((count + 1))
    done
    awk -v a="$corner_sum" -v b="$cpu" -v n="$count" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= 0.05 * (n + 1)) }' ||
        fail "the corners' reports give $corner_sum CPU s and run.txt $cpu s"

    local warm_counts warm_ran warm_cached warm_merged warm_failed warm_cpu
    warm_counts=$(run_counts "$warm/run.txt")
    read -r warm_ran warm_cached warm_merged warm_failed warm_cpu <<<"$warm_counts"
    [ "$warm_ran" -eq 0 ] || fail "warm run: $warm_ran decks ran, the cache should have served every one"
    [ "$warm_failed" -eq 0 ] || fail "warm run: $warm_failed ngspice jobs failed"

    local warm_corners
    warm_corners=$(run_corners "$warm/run.txt")
    [ "$corners" = "$warm_corners" ] || fail "the warm run characterised $(xargs <<<"$warm_corners") and the cold run $(xargs <<<"$corners")"

    awk -v cores="$cores" -v cold="$cold_wall" -v warm="$warm_wall" -v cpu="$cpu" 'BEGIN {
        share = cpu / cores
        printf "%-32s %d\n", "cores used", cores
        printf "%-32s %.1f s (%.1f min)\n", "cold wall", cold, cold / 60
        printf "%-32s %.1f s\n", "ngspice CPU", cpu
        printf "%-32s %.1f s\n", "CPU / cores", share
        printf "%-32s %.3f\n", "cold wall / (CPU / cores)", cold / share
        printf "%-32s %.2f s\n", "warm wall", warm
        printf "%-32s %.4f\n", "warm / cold", warm / cold
        printf "%-32s %.3f\n", "CPU-hours", cpu / 3600
    }'
    printf '%-32s %d ran, %d cached, %d merged, %d failed\n' "ngspice jobs, cold run" "$ran" "$cached" "$merged" "$failed"
    printf '%-32s %d ran, %d cached, %d merged, %d failed\n' "ngspice jobs, warm run" "$warm_ran" "$warm_cached" "$warm_merged" "$warm_failed"
    printf '%-32s %s\n' "corners skipped" "$(skipped_corners "$cold/run.txt")"

    echo
    echo "by corner, cold run (characterise_run_CORNER.txt: wall is the sum of its cell lines, CPU its ngspice line)"
    printf '%-16s %12s %6s %10s %10s\n' corner temperature cells "wall s" "CPU s"
    printf '%s' "$rows"

    [ -n "$full" ] || return 0
    echo
    local corner_list
    mapfile -t corner_list <<<"$corners"
    committed_cpu "$full" "$full_shown" "${corner_list[@]}"
}

# ngspice CPU that the committed characterise reports of a folder give
committed_cpu() {
    local folder=$1 shown=$2 corner files list file figures temperature cells wall cell_cpu closing name stopped="" total=0 corner_total
    shift 2
    echo "ngspice CPU of the committed characterisation reports in $shown at $*"
    echo "(each run as its report gives it, so a deck served by a cache counts no CPU and a run without a report there is not counted)"
    printf '%6s %10s  %s\n' cells "CPU s" report
    for corner in "$@"; do
        corner_total=0
        files=$(corner_reports "$folder" "$corner")
        mapfile -t list <<<"$files"
        for file in "${list[@]}"; do
            figures=$(corner_figures "$file" "$corner")
            read -r temperature cells wall cell_cpu closing <<<"$figures"
            name="$shown/$(basename "$file")"
            if [ "$closing" = none ]; then
                closing="$cell_cpu.0"
                name+=" *"
                stopped=yes
            fi
            printf '%6d %10.1f  %s\n' "$cells" "$closing" "$name"
            corner_total=$(awk -v a="$corner_total" -v b="$closing" 'BEGIN { printf "%.1f", a + b }')
        done
        printf '%6s %10.1f  %s, %d reports\n' "" "$corner_total" "$corner" "${#list[@]}"
        total=$(awk -v a="$total" -v b="$corner_total" 'BEGIN { printf "%.1f", a + b }')
    done
    [ -z "$stopped" ] || echo "* stopped before its ngspice line, so its cell lines are summed"
    awk -v total="$total" 'BEGIN {
        printf "%-32s %.1f s\n", "ngspice CPU, all corners", total
        printf "%-32s %.3f\n", "CPU-hours, all corners", total / 3600
    }'
}

# files whose caveats the report copies
read_files() {
    local cold=$1 full=${2:-} corner corners
    corners=$(run_corners "$cold/run.txt")
    for corner in $corners; do
        echo "$cold/characterise_run_$corner.txt"
        [ -z "$full" ] || corner_reports "$full" "$corner"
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

made_by=$(quoted benches/main_job.sh "$@")
root=$(realpath "$(dirname "$0")/..")

# the command, the caveats of the reports read, then the figures, and stop
print_figures() {
    local list
    mapfile -t list <<<"$2"
    echo "# made by: $made_by"
    caveats "${list[@]}"
    echo
    echo "$1"
    exit 0
}

if [ "${1:-}" = "--committed-only" ]; then
    [ $# -ge 3 ] || { usage >&2; exit 2; }
    folder=$2
    shift 2
    [ -d "$folder" ] || fail "report folder $folder is missing"
    figures=$(committed_cpu "$folder" "$(shown "$folder" "$root")" "$@")
    files=$(for corner in "$@"; do corner_reports "$folder" "$corner"; done)
    print_figures "$figures" "$files"
fi

if [ "${1:-}" = "--summary-only" ]; then
    full=""
    if [ $# -eq 8 ] && [ "$7" = "--full-reports" ]; then
        full=$8
    elif [ $# -ne 6 ]; then
        usage >&2
        exit 2
    fi
    figures=$(summary "$2" "$3" "$4" "$5" "$6" "$full" "${full:+$(shown "$full" "$root")}")
    files=$(read_files "$2" "$full")
    print_figures "$figures" "$files"
fi

# options
jobs=$(nproc)
cells=cells/all.list
report=""
note=""
full=""
while [ $# -gt 0 ]; do
    case $1 in
        -j) jobs=${2:?-j needs a count}; shift 2 ;;
        --cells) cells=${2:?--cells needs a list}; shift 2 ;;
        --report) report=${2:?--report needs a file}; shift 2 ;;
        --note) note=${2:?--note needs a text}; shift 2 ;;
        --full-reports) full=${2:?--full-reports needs a folder}; shift 2 ;;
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
if [ -n "$full" ]; then
    [ -d "$full" ] || fail "report folder $full is missing"
    full=$(realpath "$full")
fi
cd "$root"

# committed reports of every ready corner, read before the runs
if [ -n "$full" ]; then
    for file in corners/*.toml; do
        if grep -qx 'ready = true' "$file"; then
            corner=$(sed -n 's/^name = "\(.*\)"$/\1/p' "$file")
            [ -n "$corner" ] || fail "$file has no name"
            corner_reports "$full" "$corner" >/dev/null
        fi
    done
fi

for tool in cargo ngspice pgrep; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
allowed=$(nproc)
cores=$((jobs < allowed ? jobs : allowed))

# build
cargo build --release --locked
target=${CARGO_TARGET_DIR:-target}
[[ $target == /* ]] || target=$root/$target
nejit=$target/release/nejit
[ -x "$nejit" ] || fail "no release binary at $nejit"

# work folder
scratch=$(mktemp -d "${TMPDIR:-/tmp}/nejit_bench.XXXXXX")
case $scratch/ in
    "$root"/*) fail "work folder $scratch lies inside the repository" ;;
esac
echo "work folder $scratch (removed when the benchmark passes)" >&2

# busy and idle seconds of the allowed cores
core_seconds() {
    local list
    list=$(sed -n 's/^Cpus_allowed_list:[[:space:]]*//p' /proc/self/status)
    awk -v list="$list" -v hz="$(getconf CLK_TCK)" '
        BEGIN {
            n = split(list, parts, ",")
            for (i = 1; i <= n; i++) {
                m = split(parts[i], ends, "-")
                for (c = ends[1]; c <= ends[m]; c++) allowed["cpu" c] = 1
            }
        }
        $1 in allowed { busy += $2 + $3 + $4 + $7 + $8 + $9; idle += $5 + $6; found++ }
        END { if (found == 0) exit 1; printf "%.2f %.2f\n", busy / hz, idle / hz }' /proc/stat ||
        fail "no allowed core in /proc/stat"
}

# timed runs
# the cold and warm runs share the cache, each with its own outputs and pending list
timed_run() {
    local name=$1 started finished pid sampler status child
    cp signoff/pending "$scratch/pending_$name"
    echo "$name run: started $(date '+%H:%M:%S'), log $scratch/$name.log" >&2
    cut -d ' ' -f 1-3 /proc/loadavg >"$scratch/$name.load"
    core_seconds >"$scratch/$name.cores"
    times >"$scratch/$name.times"
    : >"$scratch/$name.threads"
    started=$EPOCHREALTIME
    "$nejit" -j "$jobs" --build "$scratch/build" run --corners corners --cells "$cells" \
        --out "$scratch/lib_$name" --pending "$scratch/pending_$name" --reports "$scratch/reports_$name" >"$scratch/$name.log" 2>&1 &
    pid=$!

    # threads of the running ngspice processes, every 5 s
    while kill -0 "$pid" 2>/dev/null; do
        for child in $(pgrep -P "$pid" -x ngspice || true); do
            sed -n 's/^Threads:[[:space:]]*//p' "/proc/$child/status" 2>/dev/null >>"$scratch/$name.threads" || true
        done
        sleep 5
    done &
    sampler=$!

    status=0
    wait "$pid" || status=$?
    finished=$EPOCHREALTIME
    kill "$sampler" 2>/dev/null || true
    wait "$sampler" 2>/dev/null || true
    if [ "$status" -ne 0 ]; then
        tail -n 20 "$scratch/$name.log" >&2
        fail "$name run failed with status $status, see $scratch/$name.log"
    fi
    cut -d ' ' -f 1-3 /proc/loadavg >>"$scratch/$name.load"
    core_seconds >>"$scratch/$name.cores"
    times >>"$scratch/$name.times"
    awk -v a="$started" -v b="$finished" 'BEGIN { printf "%.3f\n", b - a }' >"$scratch/$name.wall"
    echo "$name run: $(cat "$scratch/$name.wall") s" >&2
}
timed_run cold
timed_run warm

# same libraries
[ -n "$(find "$scratch/lib_cold" -name '*.lib')" ] || fail "cold run wrote no library"
diff -r "$scratch/lib_cold" "$scratch/lib_warm" >&2 || fail "libraries of the cold and warm runs differ"

# report
full_shown=""
[ -z "$full" ] || full_shown=$(shown "$full" "$root")
figures=$(summary "$scratch/reports_cold" "$scratch/reports_warm" "$cores" "$(cat "$scratch/cold.wall")" "$(cat "$scratch/warm.wall")" "$full" "$full_shown")
files=$(read_files "$scratch/reports_cold" "$full")
mapfile -t list <<<"$files"
threads=$(sort -n "$scratch/cold.threads" | uniq -c | awk '{ printf "%s%d in %d", (NR > 1 ? ", " : ""), $2, $1 }')
[ -n "$threads" ] || fail "no ngspice process was seen during the cold run"
busy=$(awk 'NR == 1 { b = $1; i = $2 } NR == 2 { db = $1 - b; dt = db + $2 - i; printf "%.0f s busy of %.0f s (%.1f %%)", db, dt, 100 * db / dt }' "$scratch/cold.cores")
# the second and fourth lines of `times` hold the CPU of the script's reaped children
own=$(awk '
    function seconds(word, parts) { split(word, parts, /[ms]/); return parts[1] * 60 + parts[2] }
    NR == 2 { before = seconds($1) + seconds($2) }
    NR == 4 { printf "%.0f", seconds($1) + seconds($2) - before }' "$scratch/cold.times")
counts=$(run_counts "$scratch/reports_cold/run.txt")
cold_cpu=$(awk '{ print $5 }' <<<"$counts")
dirty=""
[ -z "$(git status --porcelain --untracked-files=no)" ] || dirty=", with uncommitted changes"
body=$(
    echo "# made by: $made_by"
    caveats "${list[@]}"
    [ -z "$note" ] || echo "$note"
    echo "nejit at commit $(git rev-parse --short HEAD)$dirty, built with cargo build --release --locked"
    echo "cells $(realpath --relative-to="$root" "$cells"): $(grep -v '^#' "$cells" | xargs)"
    echo "corners run: $(run_corners "$scratch/reports_cold/run.txt" | xargs)"
    echo "cores allowed $(sed -n 's/^Cpus_allowed_list:[[:space:]]*//p' /proc/self/status), nproc $allowed, $(nproc --all) online, -j $jobs, $(sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -n 1)"
    echo "load average (1, 5, 15 min) at the start and end of the cold run: $(head -n 1 "$scratch/cold.load"), then $(tail -n 1 "$scratch/cold.load")"
    echo "allowed cores in the cold run: $busy, of which $own s by this run's processes, $cold_cpu s of them ngspice"
    echo "$(ngspice -v 2>/dev/null | sed -n 's/^\*\* \(ngspice-[^ ]*\).*/\1/p' | head -n 1), threads of its processes sampled every 5 s in the cold run (threads in samples): $threads"
    echo
    echo "$figures"
)
if grep -nE '/(tmp|work|opt|root|home)(/|\b)' <<<"$body" >&2; then
    fail "report names a path of this machine"
fi
echo "$body"
[ -z "$report" ] || echo "$body" >"$report"
rm -rf "$scratch"
