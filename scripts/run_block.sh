#!/usr/bin/env bash
# usage: scripts/run_block.sh BENCH CORNER
# Runs benches/blocks/BENCH.sp at one corner in build/blocks/BENCH/CORNER, where the deck
# finds the corner's models as corner.spice and every circuit of the project as circuits.spice.
set -euo pipefail
bench=$1
corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/blocks/$bench.sp
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 1; }
make -s -C "$root" "build/corner/$corner.spice"
run=$root/build/blocks/$bench/$corner
rm -rf "$run"
mkdir -p "$run"
cp "$root/build/corner/$corner.spice" "$run/corner.spice"
cat "$root"/circuits/*.spice > "$run/circuits.spice"
: "${PDK_ROOT:?PDK_ROOT is not set}"
cp "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" "$run/stdcells.spice"
cp "$deck" "$run/bench.sp"
cd "$run"
ngspice -b bench.sp > run.log 2>&1 || { tail -30 run.log >&2; exit 1; }
grep -E '^[a-z_0-9]+ = ' run.log || true
