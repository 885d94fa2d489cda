#!/usr/bin/env bash
# Checks that must fail when their input is missing
cd "$(dirname "$0")/../.."
cases=tests/cases
passed=0
failed=0
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# Run one command and compare its exit status and output
check() {
  local name=$1 want=$2 text=$3
  shift 3
  local output rc
  output=$("$@" 2>&1)
  rc=$?
  if [ "$rc" -eq "$want" ] && grep -qF -- "$text" <<< "$output"; then
    echo "pass: $name"
    passed=$((passed + 1))
  else
    echo "FAIL: $name (exit $rc, wanted $want and \"$text\")"
    sed 's/^/  /' <<< "$output"
    failed=$((failed + 1))
  fi
}

# CPU minutes of CI
echo "CI's sum of CPU minutes"
cp -r "$cases/ci/empty_log" "$scratch/empty_log"
mkdir -p "$scratch/empty_log/lock/tt"
: > "$scratch/empty_log/lock/tt/command.log"
check "two runs add up" 0 "sum of CPU minutes: 19.75 over 2 runs" .ci/cpu_minutes "$cases/ci/budget" 180
check "sum at the limit fails" 1 "took 19 CPU minutes or more" .ci/cpu_minutes "$cases/ci/budget" 19
check "an empty log fails" 1 "lock/tt: no cpu_minutes line" .ci/cpu_minutes "$scratch/empty_log" 180
check "a log without its figure fails" 1 "lock/ss_hot: no cpu_minutes line" .ci/cpu_minutes "$cases/ci/no_figure" 180
check "an unparsed figure fails" 1 "jitter/ss_hot: no cpu_minutes line" .ci/cpu_minutes "$cases/ci/garbled" 180
check "a folder without runs fails" 1 "no bench run left a log" .ci/cpu_minutes "$cases/ci/no_runs" 180
check "a missing folder fails" 1 "no bench run left a log" .ci/cpu_minutes "$cases/ci/absent" 180

# Counts of the test suites
echo "sum of the test suites' counts"
check "three suites add up" 0 "519 passed, 0 failed, 1 listed misses" awk -v suites=3 -f tests/counts.awk "$cases/counts/ran.txt"
check "a suite without checks fails" 1 "tests/rtl test ran no checks" awk -v suites=3 -f tests/counts.awk "$cases/counts/no_checks.txt"
check "a suite without counts fails" 1 "tests/rtl test ended without its counts" awk -v suites=3 -f tests/counts.awk "$cases/counts/no_counts.txt"
check "a missing suite fails" 1 "expected 3 suites, found 2" awk -v suites=3 -f tests/counts.awk "$cases/counts/short.txt"
check "an empty count file fails" 1 "expected 3 suites, found 0" awk -v suites=3 -f tests/counts.awk /dev/null

# Crossings run with a bench that has no deck
echo "crossings run"
check "a bench that can't run fails after the table" 1 "nocase  ff,1.89,-40,high" \
  env CROSSINGS_TABLE="$scratch/crossings.txt" bash benches/crossings.sh nocase
check "the tuning bench refuses a crossing without its estimate" 1 "needs its own --low-mhz" \
  python3 benches/tuning.py --crossing ff,1.71,125,typical
check "the gate bench refuses a crossing without its waits" 1 "needs its own --start-ns, --settle-ns and --low-mhz" \
  python3 benches/gate.py --crossing ff,1.71,125,typical --low-mhz 200
check "the gate bench refuses crossing settings at a corner" 1 "serve a crossing only" \
  python3 benches/gate.py --settle-ns 90

# Divider sequence check of the div8 bench
echo "divider sequence check"
check "the drawn divider cases pass" 0 "9 of 9 divider check cases pass" python3 tests/measure/test_div8_fmax.py
check "a run without clock steps fails" 1 "no clock steps" env SIGNOFF_DIR="$scratch" python3 benches/div8_fmax.py

if [ $((passed + failed)) -eq 0 ]; then
  echo "no checks ran"
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
