#!/usr/bin/env bash
# Block benches at the crossings of the supply, temperature and process ranges
#
# Usage: benches/crossings.sh [BENCH...]
# Runs each block bench once at every crossing through benches/run_deck.sh, and
# the droop bench through its own --crossing option on the extracted ring core,
# and prints a table of its main figures, failures included. It exits non-zero
# only when a run could not run (ngspice failed or printed no figure at all).
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
benches=("$@")
if [ ${#benches[@]} -eq 0 ]; then
  benches=(bias_tb ring_check_tb outbuf_tb div8_tb droop)
fi

# process, vdd, temp, res and cap
crossings=(
  "ss,1.71,-40,typical"
  "ff,1.71,125,typical"
  "ss,1.71,125,low"
  "ff,1.89,-40,high"
)

# figures shown for each bench
figures() {
  case $1 in
    bias_tb) echo "fallback_freq_fourth_cycle_pct fallback_band_probe_4ns_pct fallback_freq_final_pct fallback_band_startup_ns fallback_ring_startup_ns adaptive_freq_fourth_cycle_pct adaptive_vband_settle_ns adaptive_band_startup_ns" ;;
    ring_check_tb) echo "f800 adaptive_supply_shift_pct f800_fallback fallback_supply_shift_pct f400 out800_high" ;;
    outbuf_tb) echo "ring_freq_mhz_top duty_pct_top duty_pct_800 duty_pct_bottom missing_pulses_top runt_pulses_top edges_while_disabled_top runt_pulses_800 edges_while_disabled_800 div_ratio_top" ;;
    div8_tb) echo "clock_mhz_top wrong_states_top glitches_top wrong_states_800 glitches_800" ;;
    droop) echo "adaptive_drop_pct fallback_shift_pct model_adaptive_drop_pct model_fallback_shift_pct adaptive_before_mhz fallback_before_mhz fallback_drift_pct cpu_minutes" ;;
    *) echo "" ;;
  esac
}

# Settle the droop bench longer where the constant-gm bias starts slowly
# At ss, -40 C, 1.71 V the bias takes about 160 ns to start, and the adaptive
# ring there drifted by 0.35% before a step 50 ns after the start.
droop_start_ns() {
  case $1 in
    ss,1.71,-40,*) echo 170 ;;
    *) echo 30 ;;
  esac
}

# Run one bench at one crossing; the droop bench writes its own log
run_bench() {
  if [ "$1" = droop ]; then
    mkdir -p "$(dirname "$3")"
    python3 "$root/benches/droop.py" --crossing "$2" --start-ns "$(droop_start_ns "$2")" > "$3" 2>&1
  else
    bash "$root/benches/run_deck.sh" "benches/$1.sp" "$2" > /dev/null 2>&1
  fi
}

table=$root/build/crossings.txt
mkdir -p "$root/build"
: > "$table"
broken=0
for bench in "${benches[@]}"; do
  for crossing in "${crossings[@]}"; do
    log=$root/build/bench/$bench/${crossing//,/_}/run.log
    echo "running $bench at $crossing"
    start=$(date +%s)
    if ! run_bench "$bench" "$crossing" "$log"; then
      echo "$bench $crossing did not run, see $log"
      printf '%s\t%s\t%s\n' "$bench" "$crossing" "did not run" >> "$table"
      broken=1
      continue
    fi
    seconds=$(( $(date +%s) - start ))

    # pick the figures from the log
    found=0
    row=""
    for figure in $(figures "$bench"); do
      value=$(grep -E "^$figure = " "$log" | tail -n 1 | awk '{print $3}')
      if [ -n "$value" ]; then
        found=1
      else
        value=missing
      fi
      row+="$figure=$value "
    done
    # A bench that reports its own failure has run, so only silence counts as broken
    errors=$(grep -ciE '^error|no oscillation|bench failed' "$log" || true)
    if [ "$found" -eq 0 ] && [ "$errors" -eq 0 ]; then
      echo "$bench $crossing printed no figure, see $log"
      printf '%s\t%s\t%s\n' "$bench" "$crossing" "no figure" >> "$table"
      broken=1
      continue
    fi
    printf '%s\t%s\t%s\tfailures=%s\twall=%ss\n' "$bench" "$crossing" "$row" "$errors" "$seconds" >> "$table"
  done
done

echo "crossing results"
column -t -s $'\t' "$table"
exit $broken
