#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# sequencer.sh   Sequencer testbench and reset test in Icarus
# ---------------------------------------------------------------------------
set -euo pipefail

run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# SEQUENCER_RTL swaps in a broken copy for the bench's own tests.
rtl=${SEQUENCER_RTL:-rtl/crila_sequencer.sv}

fail() {
  echo "error: $*" >&2
  exit 1
}

[[ -f $rtl ]] || fail "no sequencer RTL at $rtl"

# Build and run one bench, leaving its log in the run folder
simulate() {
  local bench=$1
  iverilog -g2012 -o "$run/$bench.vvp" "benches/$bench.sv" "$rtl" > "$run/$bench.build.log" 2>&1 \
    || { tail -20 "$run/$bench.build.log" >&2; fail "Icarus could not build $bench"; }
  vvp -n "$run/$bench.vvp" > "$run/$bench.log" 2>&1 \
    || { tail -20 "$run/$bench.log" >&2; fail "$bench did not finish"; }
}

# A count is one line "name = N" of the bench's own log.
count() {
  local log=$1 name=$2 value
  value=$(awk -v name="$name" '$1 == name && $2 == "=" && NF == 3 && $3 ~ /^[0-9]+$/ { print $3 }' "$run/$log.log")
  [[ -n $value && $(wc -l <<< "$value") -eq 1 ]] || fail "$log printed no single $name count"
  echo "$value"
}

simulate sequencer_tb
simulate sequencer_reset_tb

checks=$(count sequencer_tb checks)
(( checks > 0 )) || fail "sequencer_tb made no check"

failures=$(count sequencer_tb failures)
reset_unknowns=$(count sequencer_reset_tb reset_unknowns)

echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"
