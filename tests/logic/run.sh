#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  compile and run the logic testbench in Icarus
# ---------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

summary() {
  echo "$1 passed, $2 failed"
  [ "$2" -eq 0 ] || exit 1
  exit 0
}

# ---------------------------------------------------------------------------
# Compile
# ---------------------------------------------------------------------------
for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "$tool not found"
    summary 0 1
  fi
done

if ! iverilog -g2012 -Wall -o "$work/tb_logic.vvp" \
       "$root"/rtl/*.sv \
       "$root/tests/logic/loop_standin.sv" \
       "$root/tests/logic/tb_logic.sv"; then
  echo "compilation failed"
  summary 0 1
fi

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# A case that never reports, for a crash or a time-out, counts as failed.
vvp -n "$work/tb_logic.vvp" > "$work/log" 2>&1
status=$?
grep -v -E '^[0-9]+ passed, [0-9]+ failed$' "$work/log"

planned=$(sed -n 's/^planned \([0-9][0-9]*\)$/\1/p' "$work/log")
passed=$(grep -c -E '^CASE .* PASS$' "$work/log")
failed=$(grep -c -E '^CASE .* FAIL$' "$work/log")

if [ -z "$planned" ]; then
  echo "no case plan in the log"
  failed=$((failed + 1))
elif [ $((passed + failed)) -lt "$planned" ]; then
  echo "$((planned - passed - failed)) cases did not report"
  failed=$((planned - passed))
fi

if [ "$status" -ne 0 ]; then
  echo "vvp exited with status $status"
  [ "$failed" -gt 0 ] || failed=1
fi

summary "$passed" "$failed"
