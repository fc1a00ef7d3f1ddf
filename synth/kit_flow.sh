#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit nullglob

usage() {
    cat <<'EOF'
usage: synth/kit_flow.sh [--lib DIR] [--build DIR] [--report FILE]

Synthesises the flow's gcd with its flip-flops on the written cells of
ss_125C_1v08 and its logic on the kit's cells, reports its power in OpenSTA
with the kit copy and the written files and with the kit's file alone, and
compares the CLK to Q internal energy of sg13g2_dfrbp_1 in the two files.
Paths are taken from the repository's top folder. The defaults are lib,
build/kit_flow and reports/kit_flow_ss_125C_1v08.txt.
EOF
}

fail() {
    echo "kit_flow: $*" >&2
    exit 1
}

made_by="synth/kit_flow.sh${*:+ $*}"
cells=(sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_lgcp_1 sg13g2_sdfbbp_1 sg13g2_slgcp_1)
corner=ss_125C_1v08
kit_name=sg13g2_stdcell_slow_1p08V_125C
example_cell=sg13g2_dfrbp_1

cd "$(dirname "$0")/.."
lib=lib
build=build/kit_flow
report=reports/kit_flow_$corner.txt
while [ $# -gt 0 ]; do
    case $1 in
        --lib) lib=${2:?--lib needs a folder}; shift 2 ;;
        --build) build=${2:?--build needs a folder}; shift 2 ;;
        --report) report=${2:?--report needs a file}; shift 2 ;;
        -h|--help) usage; exit 0 ;;
        *) usage >&2; fail "unknown argument '$1'" ;;
    esac
done

pdk=${PDK_ROOT:-/opt/pdk}
flow=${FLOW_HOME:-/opt/orfs/flow}
kit=$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$kit_name.lib
design=$flow/designs/src/gcd/gcd.v

# tools and inputs
for tool in yosys sta; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -f "$kit" ] || fail "the kit's Liberty $kit is missing"
[ -f "$design" ] || fail "gcd's source $design is missing"
for cell in "${cells[@]}"; do
    [ -f "$lib/$corner/$cell.lib" ] || fail "$lib/$corner/$cell.lib is missing"
done
written=()
for file in "$lib/$corner"/*.lib; do
    written+=("$(realpath "$file")")
done

mkdir -p "$build"
[ "$(realpath "$build")" != "$(realpath "$lib/$corner")" ] || fail "--build is the written folder"
rm -f "$build"/*.txt "$build"/*.log "$build"/gcd.v "$build"/kit_without_written_*.lib

# synthesis
mkdir -p "$build/stats"
rm -f "$build"/stats/*.txt
NEJIT_LIBERTY=$(printf '%s\n' "${written[@]}") NEJIT_KIT_LIBERTY=$kit NEJIT_DESIGN=$design \
    NEJIT_DFF_LIBERTY=$(realpath "$lib/$corner/$example_cell.lib") \
    NEJIT_STATS=$build/stats NEJIT_NETLIST=$build/gcd.v \
    yosys -l "$build/yosys.log" -c synth/gcd_with_kit.tcl >/dev/null 2>&1 ||
    fail "yosys failed: $(grep -m 1 '^ERROR' "$build/yosys.log" || echo "see $build/yosys.log")"

# gcd's control leaves two signals unassigned in some states, and abc notes
# that the logic it is given holds no register
expected_warnings='^(Warning: Latch inferred for signal `\\GcdUnitCtrlRTL_0x4d0fc71ead8d3d9e\.\\do_(sub|swap)'"'"' from process .*'
expected_warnings+='|ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.'
expected_warnings+='|Warnings: [0-9]+ unique messages, [0-9]+ total)$'
unexpected=$(grep -i -E 'warning|error' "$build/yosys.log" | grep -v -E "$expected_warnings" | head -n 1 || true)
[ -z "$unexpected" ] || fail "yosys: $unexpected"

# cell counts of a yosys stat report, "count name" a line
stat_cells() {
    [ -f "$1" ] || fail "yosys wrote no $1"
    awk '
        /^ +[0-9]+ cells$/ { cells = 1; found = 1; next }
        cells && /^ +[0-9]+ +[^ ]+$/ { print $1, $2; next }
        cells && /^ *$/ { cells = 0 }
        END { if (!found) exit 1 }
    ' "$1" || fail "$1 has no cell counts"
}

# flip-flops as dfflibmap left them: every cell that is not a yosys gate
flops() {
    stat_cells "$1" | awk '$2 !~ /^\$/'
}

flops_written=$(flops "$build/stats/flops_written.txt")
[ -n "$flops_written" ] || fail "dfflibmap mapped no flip-flop onto the written files"
flops_one_file=$(flops "$build/stats/flops_one_file.txt")
while read -r count cell; do
    [[ " ${cells[*]} " == *" $cell "* ]] || fail "dfflibmap mapped $count flip-flops onto $cell, which is not one of the six written cells"
done <<<"$flops_written"$'\n'"$flops_one_file"
flop_count=$(awk '{ sum += $1 } END { print sum }' <<<"$flops_written")
[ "$(awk '{ sum += $1 } END { print sum }' <<<"$flops_one_file")" -eq "$flop_count" ] ||
    fail "dfflibmap mapped other flip-flops onto $example_cell.lib alone than onto the written files"
in_netlist=$(stat_cells "$build/stats/netlist.txt" | awk -v flops="$flops_written" '
    BEGIN { n = split(flops, lines, "\n"); for (i = 1; i <= n; i++) { split(lines[i], f, " "); want[f[2]] = 1 } }
    $2 in want { sum += $1 } END { print sum + 0 }')
[ "$in_netlist" -eq "$flop_count" ] || fail "the netlist holds $in_netlist flip-flops of the written cells, dfflibmap mapped $flop_count"
flops_kit_written=$(flops "$build/stats/flops_kit_written.txt")
flops_written_kit=$(flops "$build/stats/flops_written_kit.txt")
[ -n "$flops_kit_written" ] && [ -n "$flops_written_kit" ] || fail "dfflibmap mapped no flip-flop with the kit's file given"

# power in two sessions
for libraries in written kit; do
    log=$build/sta_$libraries.log
    NEJIT_LIBRARIES=$libraries NEJIT_KIT_LIBERTY=$kit NEJIT_NETLIST=$build/gcd.v NEJIT_STA_LIB=$lib NEJIT_KIT_COPY=$build \
        sta -no_init -no_splash -exit sta/power_with_kit.tcl >"$log" 2>&1 ||
        fail "OpenSTA with the $libraries libraries failed: $(tail -n 1 "$log")"
    unexpected=$(grep -i -E 'warning|error' "$log" | head -n 1 || true)
    [ -z "$unexpected" ] || fail "OpenSTA with the $libraries libraries: $unexpected"
done

# one line of a session, checked for its count of fields
field_line() {
    local log=$1 key=$2 fields=$3 line
    line=$(grep -E "^$key " "$log" || true)
    [ "$(wc -l <<<"$line")" -eq 1 ] && [ "$(wc -w <<<"$line")" -eq "$fields" ] ||
        fail "$log: no single line '$key' of $fields fields"
    echo "$line"
}

for libraries in written kit; do
    log=$build/sta_$libraries.log
    declare "design_$libraries=$(field_line "$log" design 5)"
    declare "sum_$libraries=$(field_line "$log" flip-flops 6)"
    declare "example_$libraries=$(field_line "$log" example 2)"
    declare "rise_$libraries=$(field_line "$log" 'table rise' 8)"
    declare "fall_$libraries=$(field_line "$log" 'table fall' 8)"
done
[ "$example_written" = "$example_kit" ] || fail "the sessions took different examples: $example_written, $example_kit"
example=${example_written#example }
for libraries in written kit; do
    line=sum_$libraries
    count=$(awk '{ print $2 }' <<<"${!line}")
    [ "$count" -eq "$flop_count" ] || fail "OpenSTA with the $libraries libraries counts $count flip-flops, dfflibmap mapped $flop_count"
done

# both tables at the same slew, loads and supply
for edge in rise fall; do
    written_line=${edge}_written
    kit_line=${edge}_kit
    awk -v written="${!written_line}" -v kit="${!kit_line}" 'BEGIN {
        split(written, a, " "); split(kit, b, " ")
        for (i = 3; i <= 5; i++) if (a[i] + 0 != b[i] + 0) exit 1
        exit !(a[8] + 0 == b[8] + 0 && a[8] > 0)
    }' || fail "the $edge tables differ in slew, loads or supply: '${!written_line}', '${!kit_line}'"
done

# every flip-flop of a session is timed from the library it must be
for libraries in written kit; do
    log=$build/sta_$libraries.log
    awk -v libraries="$libraries" -v kit="$kit_name" -v corner="$corner" '
        $1 == "instance" {
            split($3, name, "/")
            expected = libraries == "kit" ? kit : name[2] "_" corner
            if (NF != 7 || name[1] != expected) { print; exit 1 }
        }
    ' "$log" >/dev/null || fail "$log: a flip-flop is not timed from the $libraries library"
done

# OpenSTA's terms of the example by pin, "pin internal internal_without_when"
terms() {
    awk -v example="$2" '
        function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?(e[-+][0-9]+)?$/ }
        $1 == "power:" && $2 == "find" && $3 == "power" { inside = $4 == example; pin = ""; next }
        !inside || $1 != "power:" { next }
        $2 == "internal" && ($3 == "input" || $3 == "output") {
            split($4, path, "/"); pin = path[2]; kind = $3
            if (!(pin in total)) { order[++pins] = pin; total[pin] = 0; bare[pin] = 0 }
            next
        }
        $2 == "switching" || $2 == "leakage" { pin = ""; next }
        pin == "" || /act\/ns/ { next }
        {
            last = NF
            if ($last == "pg_pin" && $(last - 1) == "no") last -= 2
            else if (!number($last)) last -= 1
            if (!number($last)) { bad = $0; exit 1 }
            total[pin] += $last
            # input rows: pin, when if any, activity, duty, energy, power
            if (kind == "input" && last == 6) {
                if ($4 != "1.00") { bad = $0; exit 1 }
                bare[pin] += $last
            } else if (kind == "input" && last != 7) { bad = $0; exit 1 }
        }
        END {
            if (bad != "") { print "unread line: " bad > "/dev/stderr"; exit 1 }
            if (pins == 0) { print "no terms of " example > "/dev/stderr"; exit 1 }
            for (i = 1; i <= pins; i++) printf "%s %.6e %.6e\n", order[i], total[order[i]], bare[order[i]]
        }
    ' "$1" || fail "$1: the terms of $2 cannot be read"
}
terms_written=$(terms "$build/sta_written.log" "$example")
terms_kit=$(terms "$build/sta_kit.log" "$example")
[ "$(awk '{ print $1 }' <<<"$terms_written" | sort)" = "$(awk '{ print $1 }' <<<"$terms_kit" | sort)" ] ||
    fail "the sessions give terms of $example on different pins"

# the terms of the example add up to its internal power within the 3 digits that OpenSTA prints
for libraries in written kit; do
    line=terms_$libraries
    reported=$(grep -E "^instance $example " "$build/sta_$libraries.log" | awk '{ print $4 }')
    awk -v terms="${!line}" -v reported="$reported" 'BEGIN {
        n = split(terms, lines, "\n"); for (i = 1; i <= n; i++) { split(lines[i], f, " "); sum += f[2] }
        exit !(reported > 0 && sum / reported > 0.99 && sum / reported < 1.01)
    }' || fail "OpenSTA's terms of $example with the $libraries libraries do not add up to its internal power $reported W"
done

# report
mkdir -p "$(dirname "$report")"
yosys_version=$(yosys -V | awk '{ print $1, $2 }')
sta_version=$(sta -version)
instance_written=$(grep -E "^instance $example " "$build/sta_written.log")
instance_kit=$(grep -E "^instance $example " "$build/sta_kit.log")
{
    echo "# made by: $made_by"
    echo "# $yosys_version and OpenSTA $sta_version on gcd (designs/src/gcd/gcd.v of the flow), corner $corner"
    echo "# flip-flops mapped by dfflibmap onto the written files alone, logic by abc onto the kit's $kit_name.lib"
    echo "# clock of 5 ns on clk, input slew 0.1 ns, activity 0.1 per clock period and duty 0.5 on every input, propagated"
    echo
    echo "flip-flops chosen by dfflibmap"
    printf '  %-34s %-18s %s\n' "libraries given" cell instances
    while read -r count cell; do printf '  %-34s %-18s %s\n' "written files" "$cell" "$count"; done <<<"$flops_written"
    while read -r count cell; do printf '  %-34s %-18s %s\n' "written $example_cell.lib alone" "$cell" "$count"; done <<<"$flops_one_file"
    while read -r count cell; do printf '  %-34s %-18s %s\n' "kit's file, then written files" "$cell" "$count"; done <<<"$flops_kit_written"
    while read -r count cell; do printf '  %-34s %-18s %s\n' "written files, then kit's file" "$cell" "$count"; done <<<"$flops_written_kit"
    echo
    echo "power (uW, leakage nW)"
    printf '  %-22s %-22s %10s %10s %10s %10s\n' "" libraries internal switching leakage total
    awk -v design_written="$design_written" -v design_kit="$design_kit" \
        -v sum_written="$sum_written" -v sum_kit="$sum_kit" \
        -v instance_written="$instance_written" -v instance_kit="$instance_kit" -v count="$flop_count" -v example="$example" '
        function row(label, libraries, line, first,    f) {
            split(line, f, " ")
            printf "  %-22s %-22s %10.3f %10.3f %10.3f %10.3f\n", label, libraries, f[first] * 1e6, f[first + 1] * 1e6, f[first + 2] * 1e9, f[first + 3] * 1e6
        }
        BEGIN {
            row("gcd", "kit copy and written", design_written, 2)
            row("gcd", "kit alone", design_kit, 2)
            row(count " flip-flops", "kit copy and written", sum_written, 3)
            row(count " flip-flops", "kit alone", sum_kit, 3)
            row("flip-flop " example, "kit copy and written", instance_written, 4)
            row("flip-flop " example, "kit alone", instance_kit, 4)
        }'
    echo
    echo "internal power of $example by pin in OpenSTA's terms (uW)"
    echo "  OpenSTA weights an input's internal_power group without when by a duty of 1, beside the input's groups with when."
    printf '  %-8s %10s %14s %10s %14s\n' pin written "without when" kit "without when"
    awk -v written="$terms_written" -v kit="$terms_kit" '
        BEGIN {
            n = split(written, lines, "\n")
            for (i = 1; i <= n; i++) { split(lines[i], f, " "); order[i] = f[1]; own[f[1]] = f[2]; own_bare[f[1]] = f[3] }
            m = split(kit, lines, "\n")
            for (i = 1; i <= m; i++) { split(lines[i], f, " "); theirs[f[1]] = f[2]; bare[f[1]] = f[3] }
            for (i = 1; i <= n; i++) {
                pin = order[i]
                printf "  %-8s %10.3f %14.3f %10.3f %14.3f\n", pin, own[pin] * 1e6, own_bare[pin] * 1e6, theirs[pin] * 1e6, bare[pin] * 1e6
                sums[1] += own[pin]; sums[2] += own_bare[pin]; sums[3] += theirs[pin]; sums[4] += bare[pin]
            }
            printf "  %-8s %10.3f %14.3f %10.3f %14.3f\n", "sum", sums[1] * 1e6, sums[2] * 1e6, sums[3] * 1e6, sums[4] * 1e6
        }'
    echo
    echo "CLK to Q internal energy of $example_cell (fJ)"
    awk -v rise_kit="$rise_kit" -v fall_kit="$fall_kit" -v rise_written="$rise_written" -v fall_written="$fall_written" 'BEGIN {
        split(rise_written, w, " ")
        half = 0.5 * (w[5] - w[4]) * w[8] * w[8] * 1000
        printf "  at a slew of %s ns, into C1 = %s pF and C2 = %s pF; CV2 is 0.5 (C2 - C1) VDD^2 at the files'"'"' nom_voltage of %s V\n", w[3] + 0, w[4] + 0, w[5] + 0, w[8]
        printf "  %-5s %9s %9s %9s %9s %9s %9s %9s %13s %9s\n", "edge", "written", "", "", "kit", "", "", "CV2", "kit growth", "CV2 /"
        printf "  %-5s %9s %9s %9s %9s %9s %9s %9s %13s %9s\n", "", "at C1", "at C2", "growth", "at C1", "at C2", "growth", "", "less CV2", "kit growth"
        lines["rise"] = rise_written "\n" rise_kit
        lines["fall"] = fall_written "\n" fall_kit
        split("rise fall", edges, " ")
        for (e = 1; e <= 2; e++) {
            split(lines[edges[e]], pair, "\n"); split(pair[1], a, " "); split(pair[2], b, " ")
            own = (a[7] - a[6]) * 1000; theirs = (b[7] - b[6]) * 1000
            printf "  %-5s %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f %13.3f %8.1f%%\n", edges[e], a[6] * 1000, a[7] * 1000, own, b[6] * 1000, b[7] * 1000, theirs, half, theirs - half, 100 * half / theirs
        }
    }'
} >"$report.tmp"
mv "$report.tmp" "$report"
echo "kit_flow: wrote $report"
