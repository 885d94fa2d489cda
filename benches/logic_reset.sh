#!/usr/bin/env bash
# Icarus reset test of valtic_ctrl
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build}/logic_reset"
mkdir -p "$work"

echo "compiling the reset testbench with Icarus"
if ! iverilog -g2012 -o "$work/reset_tb" "$root/tests/rtl/reset_tb.sv" "$root"/rtl/*.sv > "$work/compile.log" 2>&1; then
  grep -v "sorry: constant selects" "$work/compile.log" >&2 || true
  echo "reset testbench did not compile" >&2
  exit 1
fi

echo "running the reset testbench"
if ! vvp -n "$work/reset_tb" > "$work/run.log" 2>&1; then
  cat "$work/run.log" >&2
  echo "reset testbench failed to run" >&2
  exit 1
fi

# Pass on the figure only when the run printed it and finished
grep -v "reset_unknowns" "$work/run.log" | grep -v "\$finish called" || true
figure="$(grep -E '^reset_unknowns = [0-9]+$' "$work/run.log" || true)"
if [ -z "$figure" ] || ! grep -q '\$finish called' "$work/run.log"; then
  echo "reset testbench ended without its count" >&2
  exit 1
fi
echo "$figure"
