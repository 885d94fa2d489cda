#!/usr/bin/env bash
# LEF abstract of a drawn block
#
# Usage: layout/lef.sh BLOCK
# Reads build/layout/BLOCK.gds into Magic, makes every labelled pin a port and
# writes build/layout/BLOCK.lef with the rest of the block as obstruction.
set -euo pipefail

block=${1:?usage: layout/lef.sh BLOCK}
root=$(cd "$(dirname "$0")/.." && pwd)
gds=$root/build/layout/$block.gds
lef=$root/build/layout/$block.lef
[ -f "$gds" ] || { echo "error: $gds is missing (run make gds)" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "error: PDK_ROOT is not set" >&2; exit 1; }

# Run Magic in a scratch folder, which it fills with its own files
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cat > "$work/lef.tcl" <<TCL
gds read $gds
load $block
select top cell
port makeall
lef write $lef -hide
quit -noprompt
TCL
rm -f "$lef"
(cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" lef.tcl > magic.log 2>&1) \
  || { tail -20 "$work/magic.log"; exit 1; }
[ -s "$lef" ] || { echo "error: Magic wrote no $lef"; tail -20 "$work/magic.log"; exit 1; }
echo "wrote build/layout/$block.lef, $(grep -c '^  PIN ' "$lef") pins"
