#!/usr/bin/env bash
# Logic flow on sky130hd and its figures

set -u
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/valtic_ctrl/base
reports=$work/reports/sky130hd/valtic_ctrl/base

fail() {
  echo "flow failed: $*" >&2
  exit 1
}

# Check the tools and the kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
typical_lib=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
for lib in "$typical_lib" "$slow_lib" "$fast_lib"; do
  [ -f "$lib" ] || fail "$lib is missing"
done

# Run every stage into build/flow with one thread
rm -rf "$work"
mkdir -p "$work"
export WORK_HOME=$work NUM_CORES=1 TMPDIR=/tmp
for stage in synth floorplan place cts route finish; do
  echo "running the flow: $stage"
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$stage" >> "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "stage $stage, log in build/flow/flow.log"; }
done

# Report power at the typical corner, with the registers' activity in a simulation of lock
make -C "$root/tests/rtl" activity > "$work/activity.log" 2>&1 \
  || { tail -n 30 "$work/activity.log" >&2; fail "activity of lock, log in build/flow/activity.log"; }
echo "reporting power at the typical corner"
ACTIVITY=$root/build/rtl/lock_activity.tcl \
RESULTS_DIR=$results REPORTS_DIR=$reports CONSTRAINT_SDC=$root/flow/constraint.sdc TYPICAL_LIB=$typical_lib \
  openroad -no_init -threads 1 -exit "$root/flow/power.tcl" > "$work/power.log" 2>&1 \
  || { tail -n 30 "$work/power.log" >&2; fail "power report, log in build/flow/power.log"; }

# Measure the lag of the counts behind the Johnson bits at both corners
for corner in slow fast; do
  echo "measuring the join lag at the $corner corner"
  lib=$slow_lib
  [ "$corner" = fast ] && lib=$fast_lib
  RESULTS_DIR=$results REPORTS_DIR=$reports CONSTRAINT_SDC=$root/flow/constraint.sdc CORNER=$corner CORNER_LIB=$lib \
    openroad -no_init -threads 1 -exit "$root/flow/join_lag.tcl" > "$work/join_lag_$corner.log" 2>&1 \
    || { tail -n 30 "$work/join_lag_$corner.log" >&2; fail "join lag at the $corner corner, log in build/flow/join_lag_$corner.log"; }
done

# Count what detailed routing left
echo "reading the reports"
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
for report in "$drc_report" "$antenna_report" "$reports/6_finish.rpt" "$reports/6_power_typical.rpt" \
  "$reports/6_power_groups.rpt" "$reports/6_join_lag_slow.rpt" "$reports/6_join_lag_fast.rpt"; do
  [ -f "$report" ] || fail "$report is missing"
done
drc=$(grep -c '^violation type' "$drc_report")
if [ "$drc" -eq 0 ] && grep -q '[^[:space:]]' "$drc_report"; then
  fail "$drc_report lists no violation type but is not empty"
fi
antenna=$(grep -c '^Net:' "$antenna_report")
if [ "$antenna" -eq 0 ] && grep -q '[^[:space:]]' "$antenna_report"; then
  fail "$antenna_report lists no net but is not empty"
fi

# Read the worst slacks of both corners
section() {
  awk -v title="$1" '
    $0 == title { inside = 1; next }
    inside && /^=====/ { exit }
    inside { print }' "$reports/6_finish.rpt"
}
setup=$(section "finish report_worst_slack" | awk '$1 == "worst" && $2 == "slack" && $3 == "max" { print $4 }')
hold=$(section "finish report_checks -path_delay min" \
  | awk '$2 == "slack" && ($3 == "(MET)" || $3 == "(VIOLATED)") { if (n == 0 || $1 < worst) worst = $1; n++ } END { if (n) print worst }')

# Read the typical power
power=$(awk '$1 == "Total" && NF >= 5 { printf "%.4f", $5 * 1000; found = 1; exit } END { if (!found) exit 1 }' \
  "$reports/6_power_typical.rpt") || fail "no total in $reports/6_power_typical.rpt"

# Read the join lag, the longest at the slow corner and the shortest at the fast one
longest=$(awk '$1 == "longest" { print $2 }' "$reports/6_join_lag_slow.rpt")
shortest=$(awk '$1 == "shortest" { print $2 }' "$reports/6_join_lag_fast.rpt")

number='^-?[0-9]+(\.[0-9]+)?$'
[[ $setup =~ $number ]] || fail "no worst setup slack in $reports/6_finish.rpt"
[[ $hold =~ $number ]] || fail "no hold slack in $reports/6_finish.rpt"
[[ $power =~ $number ]] || fail "unreadable power in $reports/6_power_typical.rpt"
[[ $longest =~ $number ]] || fail "no longest lag in $reports/6_join_lag_slow.rpt"
[[ $shortest =~ $number ]] || fail "no shortest lag in $reports/6_join_lag_fast.rpt"
grep -q '^Total ' "$reports/6_power_groups.rpt" || fail "no total in $reports/6_power_groups.rpt"

# Judge the lag against the join, which takes each copy from four oscillator
# cycles past its edge to its next edge. At the fastest band-search trial
# (1.76 GHz) a count may lag the Johnson bits by up to four cycles and must never
# lead them, with 0.25 ns for the setup of one synchroniser and the hold of the other.
lag_limits=$(awk 'BEGIN { cycle = 1 / 1.76; printf "%.4f %.4f", 4 * cycle - 0.25, 0.25 }')
read -r longest_limit shortest_limit <<< "$lag_limits"
lag_met=$(awk -v longest="$longest" -v shortest="$shortest" -v high="$longest_limit" -v low="$shortest_limit" \
  'BEGIN { print (longest <= high && shortest >= low) ? 1 : 0 }')

echo "power by group at the typical corner:"
sed 's/^/  /' "$reports/6_power_groups.rpt"
echo "counts lag the Johnson bits by at most $longest ns at the slow corner (limit $longest_limit)" \
  "and at least $shortest ns at the fast corner (limit $shortest_limit)"

echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "power_mw = $power"

# Report the CPU time of every child process
source "$root/benches/cpu_minutes.sh" || { echo "no CPU figure: benches/cpu_minutes.sh is missing" >&2; exit 1; }
print_cpu_minutes

[ "$lag_met" = 1 ] || fail "the counts' lag is outside the join's budget"
