#!/usr/bin/env bash
# Block bench runner
#
# Usage: benches/run_deck.sh DECK [CORNER]
# Runs a plain deck that instantiates cells by name and uses {vdd}, with the
# corner's models, the kit's standard cells and the ip/ subcircuits named on
# its "* cells:" line (every one without it), in build/bench/NAME/CORNER.
set -euo pipefail

deck=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
run=$root/build/bench/$name/$corner
mkdir -p "$run"

# Write the corner header from the locked limits
{
  python3 "$root/benches/deck.py" header "$corner"
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  echo ".option wnflag=1"
} > "$run/header.spice"

# Gather the cells named on the deck's "* cells:" line, else every ip/ block
cells=$(sed -n 's/^\* *cells: *//p' "$root/$deck" | head -n 1)
if [ -n "$cells" ]; then
  files=()
  for cell in $cells; do files+=("$root/ip/$cell.sp"); done
else
  shopt -s nullglob
  files=("$root"/ip/*.sp)
fi
cat /dev/null "${files[@]}" > "$run/cells.spice"
{
  head -n 1 "$root/$deck"
  echo ".include header.spice"
  echo ".include cells.spice"
  tail -n +2 "$root/$deck"
} > "$run/deck.sp"

echo "running $deck at $corner in $run"
cd "$run"
ngspice -b deck.sp 2>&1 | tee run.log
