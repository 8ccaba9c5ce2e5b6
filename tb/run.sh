#!/bin/bash
# sequencer testbench around the model's ring at each ring corner, then the reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/logic}")
mkdir -p "$work"

iverilog -g2012 -Wall -s cal_sequencer_tb -o "$work/bench.vvp" \
  "$root/model/regcpa_model.sv" "$root/rtl/cal_sequencer.sv" "$root/tb/cal_sequencer_tb.sv"
iverilog -g2012 -Wall -s cal_sequencer_reset_tb -o "$work/reset.vvp" \
  "$root/rtl/cal_sequencer.sv" "$root/tb/cal_sequencer_reset_tb.sv"

# prints the number on the log's "NAME = N" line, and fails when there is none
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9]\+\)\$/\1/p" "$2")
  if [ -z "$value" ]; then
    tail -20 "$2" >&2
    echo "no $1 in $2" >&2
    return 1
  fi
  echo "$value"
}

failures=0
while read -r corner vddpa temp; do
  log=$work/bench_${corner}_${temp}.log
  if ! vvp -n "$work/bench.vvp" +params="$root/model/params/$corner.txt" +vddpa="$vddpa" +temp="$temp" > "$log" 2>&1; then
    tail -20 "$log" >&2
    exit 1
  fi
  count=$(figure failures "$log")
  echo "$corner: $(grep "^vddpa" "$log"), $count failing checks"
  failures=$((failures + count))
done <<'RUNS'
tt 1.2 27
ss 1.08 -20
ss 1.08 85
ff 1.32 -20
ff 1.32 85
RUNS

log=$work/reset.log
if ! vvp -n "$work/reset.vvp" > "$log" 2>&1; then
  tail -20 "$log" >&2
  exit 1
fi
unknowns=$(figure reset_unknowns "$log")

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
