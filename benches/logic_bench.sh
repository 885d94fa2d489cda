#!/usr/bin/env bash
# Logic bench around the model, then the reset test

set -u
cd "$(dirname "$0")/.."

bench=build/model/logic_bench
table=tests/cases/model/table_tt.csv
status=0

# Check what the run needs
for path in "$bench" "$table"; do
  if [ ! -f "$path" ]; then
    echo "logic bench failed: $path is missing (run make)" >&2
    exit 1
  fi
done

# Take the settling constants that the table was written with
timing=$(sed -n 's/^# timing //p' "$table" | head -n 1)
if [ -z "$timing" ]; then
  echo "logic bench failed: $table has no timing line" >&2
  exit 1
fi

echo "running the self-checking bench on $table"
# shellcheck disable=SC2086
"$bench" --table "$table" $timing || status=1

# Run the reset test in Icarus
if [ -f benches/logic_reset.sh ]; then
  echo "running the reset test"
  bash benches/logic_reset.sh || status=1
else
  echo "logic bench failed: benches/logic_reset.sh is missing, so the reset test did not run" >&2
  status=1
fi

# Report the CPU time of every child process
source benches/cpu_minutes.sh || { echo "no CPU figure: benches/cpu_minutes.sh is missing" >&2; exit 1; }
print_cpu_minutes
exit $status
