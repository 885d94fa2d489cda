#!/usr/bin/env bash
# Block benches at the crossings of the supply, temperature and process ranges
#
# Usage: benches/crossings.sh [BENCH...]
# Runs each block bench once at every crossing through benches/run_deck.sh, and
# the droop, tuning and gate benches through their own --crossing option on the
# extracted ring core, and prints a table of their main figures, failures
# included. It exits non-zero when a run exited non-zero or left one of its
# figures out, after the whole table is printed. The table goes to
# build/crossings.txt, or to $CROSSINGS_TABLE when it is set.
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
benches=("$@")
if [ ${#benches[@]} -eq 0 ]; then
  benches=(bias_tb ring_check_tb outbuf_tb div8_tb droop tuning gate)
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
    gate) echo "stray_edges cleared_edges least_enabled_edges off_current_ua cpu_minutes" ;;
    tuning) echo "fmin_adaptive_mhz fmax_adaptive_mhz overlap_adaptive_pct lsb400_adaptive_pct fmin_fallback_mhz fmax_fallback_mhz overlap_fallback_pct lsb400_fallback_pct cpu_minutes" ;;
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

# Start the tuning bench late where the bias starts slowly, and size its segments from the crossing
# The tuning deck starts from the node voltages of tt. The bias bench at the
# crossings (bias notes, Crossings) puts the constant-gm start at 159 ns at
# ss, -40 C, 1.71 V and at 62 to 72 ns at both ff crossings. Each band 0
# estimate is about 0.8 of the slower mode's band 0 frequency, scaled from the
# extracted core's corner figures by the ring check's 400 and 800 MHz codes at
# that crossing. Two crossings fall under the corners' estimate for ff: the
# fallback 800 MHz code ran 18% below ff_cold at ff, 1.89 V, -40 C with high
# resistors, and the adaptive one 13% below tt at ff, 1.71 V, 125 C.
tuning_options() {
  case $1 in
    ss,1.71,-40,*) echo "--start-ns 200 --low-mhz 200" ;;
    ff,1.71,125,*) echo "--start-ns 100 --low-mhz 200" ;;
    ss,1.71,125,*) echo "--start-ns 60 --low-mhz 200" ;;
    ff,1.89,-40,*) echo "--start-ns 100 --low-mhz 185" ;;
    *) return 1 ;;
  esac
}

# Give the gate bench the tuning bench's start and estimate, and wait for the ring before clk_en
# clk_en rises 40 or 50 ns after en at the corners. In a first gate run at
# the crossings the fallback ring's first edge after en came 27 to 36 ns
# late at ff, 1.71 V, 125 C and at ss, 125 C with low resistors, but up to
# 156 ns late at ff, 1.89 V, -40 C with high resistors, and 104 to 165 ns
# late at ss, 1.71 V, -40 C, where it still ran at a quarter of its code's
# frequency 180 ns after en.
gate_options() {
  local tuning
  tuning=$(tuning_options "$1") || return 1
  case $1 in
    ss,1.71,-40,*) echo "$tuning --settle-ns 300" ;;
    ff,1.71,125,*) echo "$tuning --settle-ns 90" ;;
    ss,1.71,125,*) echo "$tuning --settle-ns 65" ;;
    ff,1.89,-40,*) echo "$tuning --settle-ns 180" ;;
    *) return 1 ;;
  esac
}

# Run one bench at one crossing; the droop, tuning and gate benches write their own log
run_bench() {
  local options
  case $1 in
    droop)
      mkdir -p "$(dirname "$3")"
      python3 "$root/benches/droop.py" --crossing "$2" --start-ns "$(droop_start_ns "$2")" > "$3" 2>&1 ;;
    tuning)
      mkdir -p "$(dirname "$3")"
      options=$(tuning_options "$2") || { echo "no tuning settings for crossing $2" > "$3"; return 1; }
      python3 "$root/benches/tuning.py" --crossing "$2" $options > "$3" 2>&1 ;;
    gate)
      mkdir -p "$(dirname "$3")"
      options=$(gate_options "$2") || { echo "no gate settings for crossing $2" > "$3"; return 1; }
      python3 "$root/benches/gate.py" --crossing "$2" $options > "$3" 2>&1 ;;
    *)
      bash "$root/benches/run_deck.sh" "benches/$1.sp" "$2" > /dev/null 2>&1 ;;
  esac
}

table=${CROSSINGS_TABLE:-$root/build/crossings.txt}
mkdir -p "$(dirname "$table")"
: > "$table"
broken=0
for bench in "${benches[@]}"; do
  for crossing in "${crossings[@]}"; do
    log=$root/build/bench/$bench/${crossing//,/_}/run.log
    rm -f "$log"
    echo "running $bench at $crossing"
    start=$(date +%s)
    run_bench "$bench" "$crossing" "$log"
    rc=$?
    seconds=$(( $(date +%s) - start ))

    # Pick the figures from the log, whatever the run's exit
    missing=()
    row=""
    for figure in $(figures "$bench"); do
      value=""
      [ -f "$log" ] && value=$(grep -E "^$figure = " "$log" | tail -n 1 | awk '{print $3}')
      if [ -z "$value" ]; then
        value=missing
        missing+=("$figure")
      fi
      row+="$figure=$value "
    done
    errors=0
    [ -f "$log" ] && errors=$(grep -ciE '^error|no oscillation|bench failed' "$log")

    # Count a run that stopped or left a figure out as one that could not run
    state=ran
    if [ "$rc" -ne 0 ]; then
      state="exit $rc"
      echo "$bench $crossing exited with $rc, see ${log#"$root"/}"
      broken=1
    fi
    if [ -z "$row" ]; then
      state+=", no figures known for this bench"
      echo "$bench has no figures to read"
      broken=1
    elif [ ${#missing[@]} -gt 0 ]; then
      state+=", missing ${missing[*]}"
      echo "$bench $crossing printed no ${missing[*]}, see ${log#"$root"/}"
      broken=1
    fi
    printf '%s\t%s\t%s\t%s\tfailures=%s\twall=%ss\n' "$bench" "$crossing" "$state" "$row" "$errors" "$seconds" >> "$table"
  done
done

echo "crossing results"
column -t -s $'\t' "$table"
if [ "$broken" -ne 0 ]; then
  echo "some runs did not finish with every figure"
fi
exit $broken
