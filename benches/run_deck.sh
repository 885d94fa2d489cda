#!/usr/bin/env bash
# Block bench runner
#
# Usage: benches/run_deck.sh DECK [CORNER]
# Runs a plain deck that instantiates cells by name and uses {vdd}, with the
# corner's models, the kit's standard cells and the ip/ subcircuits named on
# its "* cells:" line (every one without it), in build/bench/NAME/CORNER.
# CORNER is a corner of the locked limits (tt, ss_hot, ff_cold) or a crossing
# written PROCESS,VDD,TEMP[,RC] with RC typical, low or high (ss,1.71,-40,low).
set -euo pipefail

deck=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
run=$root/build/bench/$name/${corner//,/_}
mkdir -p "$run"

# Write the corner header from the locked limits, or from the kit for a crossing
{
  if [[ $corner == *,* ]]; then
    IFS=, read -r process vdd temp rc <<< "$corner"
    python3 -c 'import sys; sys.path.insert(0, sys.argv[1]); import deck
print(deck.kit_header(sys.argv[2], float(sys.argv[3]), float(sys.argv[4]), sys.argv[5]), end="")' \
      "$root/benches" "$process" "$vdd" "$temp" "${rc:-typical}"
  else
    python3 "$root/benches/deck.py" header "$corner"
  fi
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  echo ".option wnflag=1"
} > "$run/header.spice"

# Starting voltages of the analog top at tt, for a deck that includes start.spice
sed -n 's/^\.ic v(xip\./.ic v(/p' "$root/benches/tune_start.spice" > "$run/start.spice"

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
