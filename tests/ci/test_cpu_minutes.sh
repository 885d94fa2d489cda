#!/usr/bin/env bash
# CPU minutes check of CI
cd "$(dirname "$0")/../.."
cases=tests/cases/ci
passed=0
failed=0

# Run the check on one case and compare its exit status and output
check() {
  local name=$1 want=$2 text=$3
  shift 3
  local output rc
  output=$(.ci/cpu_minutes "$@" 2>&1)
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

check "two runs add up" 0 "sum of CPU minutes: 19.75 over 2 runs" "$cases/budget" 180
check "sum at the limit fails" 1 "took 19 CPU minutes or more" "$cases/budget" 19
check "an empty log fails" 1 "lock/tt: no cpu_minutes line" "$cases/empty_log" 180
check "an unparsed figure fails" 1 "jitter/ss_hot: no cpu_minutes line" "$cases/garbled" 180
check "a folder without runs fails" 1 "no bench run left a log" "$cases/no_runs" 180
check "a missing folder fails" 1 "no bench run left a log" "$cases/absent" 180

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
