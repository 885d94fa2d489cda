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

# Corner table, as in the specification's limits
case $corner in
  tt)      process=tt; vdd=1.8;  temp=27;  rc=nom;  rescap=res_typical__cap_typical ;;
  ss_hot)  process=ss; vdd=1.71; temp=125; rc=high; rescap=res_high__cap_high ;;
  ff_cold) process=ff; vdd=1.89; temp=-40; rc=low;  rescap=res_low__cap_low ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# Write the corner header
kit=$PDK_ROOT/sky130A/libs.tech/combined
{
  echo "* $corner"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in parameters_fet_$process parameters_res_$rc parameters_cap_$rc models_global models_fet \
           models_bjt models_diodes models_resistors models_capacitors; do
    echo ".include $kit/continuous/$f.spice"
  done
  echo ".include $kit/corners/$process.spice"
  echo ".include $kit/corners/$process/specialized_cells.spice"
  echo ".include $kit/rescap/$rescap.spice"
  echo ".include $kit/rescap/${rescap}__lin.spice"
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  echo ".option wnflag=1"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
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
