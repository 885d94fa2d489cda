#!/usr/bin/env bash
# Power by group of the synthesised logic, before placement

set -u
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/budget
results=$work/results/sky130hd/valtic_ctrl/base

fail() {
  echo "budget failed: $*" >&2
  exit 1
}

# Check the tools and the kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
typical_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -f "$typical_lib" ] || fail "$typical_lib is missing"

# Synthesise with the flow's own stage
rm -rf "$work"
mkdir -p "$work"
echo "synthesising with the flow"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 synth \
  > "$work/synth.log" 2>&1 || { tail -n 30 "$work/synth.log" >&2; fail "synthesis, log in build/budget/synth.log"; }
[ -f "$results/1_2_yosys.v" ] || fail "synthesis wrote no netlist"

# Report the power by group on the netlist, without a tree or wires
make -C "$root/tests/rtl" activity > "$work/activity.log" 2>&1 \
  || { tail -n 30 "$work/activity.log" >&2; fail "activity of lock, log in build/budget/activity.log"; }
echo "reporting power at the typical corner"
ACTIVITY=$root/build/rtl/lock_activity.tcl NETLIST=$results/1_2_yosys.v PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd REPORTS_DIR=$work \
  CONSTRAINT_SDC=$root/flow/constraint.sdc TYPICAL_LIB=$typical_lib \
  openroad -no_init -threads 1 -exit "$root/flow/power.tcl" > "$work/power.log" 2>&1 \
  || { tail -n 30 "$work/power.log" >&2; fail "power report, log in build/budget/power.log"; }
grep -q '^Total ' "$work/6_power_groups.rpt" 2> /dev/null || fail "no total in build/budget/6_power_groups.rpt"
cat "$work/6_power_groups.rpt"
