#!/usr/bin/env bash
# ngspice run time of one inverter deck with the whole prepared kit netlist against only the cells it uses
#
#   scripts/netlist_benchmark.sh [BUILD_DIR] [RUNS]
#
# BUILD_DIR holds a built libkaptra_core.a (default build/cmake), RUNS is the count per side (default 5).
set -euo pipefail

fail() { echo "netlist_benchmark: $*" >&2; exit 1; }

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-$root/build/cmake}
runs=${2:-5}
[ -d "$build" ] || fail "build folder $build does not exist"
build=$(cd "$build" && pwd)

[[ "$runs" =~ ^[1-9][0-9]*$ ]] || fail "run count \"$runs\" is not a whole number above zero"
[ -n "${PDK_ROOT:-}" ] || fail "environment variable PDK_ROOT is not set"
command -v ngspice > /dev/null || fail "ngspice is not on PATH"
command -v g++ > /dev/null || fail "g++ is not on PATH"
[ -f "$build/libkaptra_core.a" ] || fail "$build/libkaptra_core.a does not exist; build the project first"

netlist=$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
models=$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
osdi=$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
for file in "$netlist" "$models" "$osdi"; do
    [ -f "$file" ] || fail "$file does not exist"
done

work=$(mktemp -d "${TMPDIR:-/tmp}/kaptra_netlist_benchmark.XXXXXX")
trap 'rm -rf "$work"' EXIT
cd "$work"

# Preparation helper
# With no cell names it prepares every subcircuit of the file, because ngspice under OSDI cannot read
# the kit's own M devices with W=.
cat > prepare.cpp <<'EOF'
#include <iostream>
#include <string>
#include <vector>

#include "error.h"
#include "files.h"
#include "kit/netlist.h"

int main(int argc, char** argv) {
    if (argc < 3) {
        std::cerr << "usage: prepare NETLIST OUT [CELL...]\n";
        return 2;
    }
    try {
        std::vector<std::string> cells(argv + 3, argv + argc);
        if (cells.empty())
            for (const auto& [name, subcircuit] : kaptra::kit::read_subcircuits(argv[1])) cells.push_back(name);
        kaptra::files::write(argv[2], kaptra::kit::prepare_cells(argv[1], cells).text);
    } catch (const kaptra::Error& error) {
        std::cerr << "prepare: " << error.what() << "\n";
        return 1;
    }
}
EOF
g++ -std=c++17 -O2 -I "$root/src" prepare.cpp "$build/libkaptra_core.a" -o prepare

./prepare "$netlist" whole.sp
./prepare "$netlist" cells.sp INVx1_ASAP7_75t_R

# Same deck on both sides
printf 'set num_threads=1\nosdi %s\n' "$osdi" > .spiceinit
for side in whole cells; do
    cat > "$side.deck" <<EOF
* INVx1 step response with $side.sp
.include $models
.include $side.sp
vdd vdd 0 0.7
vss vss 0 0
va a 0 pwl(0 0 50p 0 60p 0.7)
xinv vss vdd a y INVx1_ASAP7_75t_R
cload y 0 1f
.tran 1p 200p
.meas tran y_after find v(y) at=190p
.end
EOF
done

# Wall time of one batch run in ns; a failed run or a missing measurement stops the script
run() {
    local side=$1 start end
    start=$(date +%s%N)
    ngspice -b "$side.deck" > "$side.log" 2>&1 || fail "ngspice failed on the $side deck: $(tail -5 "$side.log")"
    end=$(date +%s%N)
    grep -Eq '^y_after *= *[-+0-9.eE]+' "$side.log" || fail "no y_after in the $side run: $(tail -5 "$side.log")"
    echo $((end - start)) >> "$side.times"
}

# Runs alternate between the sides so a change in machine load falls on both
for ((n = 0; n < runs; n++)); do
    run whole
    run cells
done

# Both decks must simulate the same circuit
whole_value=$(grep '^y_after' whole.log)
cells_value=$(grep '^y_after' cells.log)
[ "$whole_value" = "$cells_value" ] || fail "the decks disagree: whole \"$whole_value\", cells \"$cells_value\""

median() {
    sort -n "$1" | awk '{ value[NR] = $1 }
        END { if (NR % 2) print value[(NR + 1) / 2] / 1e9; else print (value[NR / 2] + value[NR / 2 + 1]) / 2e9 }'
}
whole=$(median whole.times)
cells=$(median cells.times)
awk -v whole="$whole" -v cells="$cells" -v runs="$runs" 'BEGIN {
    printf "netlist parse: whole kit %.3f s, prepared cells %.3f s, ratio %.1f (%d runs each)\n",
           whole, cells, whole / cells, runs }'
