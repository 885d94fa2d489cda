#!/usr/bin/env bash
# LEF abstract of a drawn block
#
# Usage: layout/lef.sh BLOCK
# Reads build/layout/BLOCK.gds into Magic, makes every label a port and
# writes build/layout/BLOCK.lef with the rest of the metal as obstruction.
set -euo pipefail

block=${1:?usage: layout/lef.sh BLOCK}
root=$(cd "$(dirname "$0")/.." && pwd)
gds=$root/build/layout/$block.gds
lef=$root/build/layout/$block.lef
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$gds" ] || { echo "error: $gds is missing, draw the block first (make gds)"; exit 1; }
[ -f "$rc" ] || { echo "error: the kit's Magic setup $rc is missing"; exit 1; }

# Run Magic in a scratch folder, since it leaves files where it starts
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
echo "writing the LEF abstract of $block"
(cd "$work" && magic -dnull -noconsole -rcfile "$rc" lef.tcl > magic.log 2>&1) || { tail -20 "$work/magic.log"; exit 1; }
[ -s "$lef" ] || { echo "error: Magic wrote no $lef"; tail -20 "$work/magic.log"; exit 1; }
pins=$(grep -c '^  PIN ' "$lef")
echo "wrote ${lef#$root/} with $pins pins"
