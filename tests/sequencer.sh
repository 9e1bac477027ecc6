#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# sequencer.sh   Known answers of the sequencer bench and flow figures
# ---------------------------------------------------------------------------
set -euo pipefail

cd "$(dirname "$0")/.."
work=$(mktemp -d /tmp/sequencer_tests.XXXXXX)
trap 'rm -rf "$work"' EXIT
misses=0

# A broken copy of the sequencer: the RTL with one patch of tests/cases
broken() {
  local name=$1 copy
  copy=$work/copies/sequencer_$name.sv
  mkdir -p "$work/copies"
  patch -s -o "$copy" rtl/crila_sequencer.sv < "tests/cases/sequencer_$name.patch" > /dev/null \
    || { echo "error: tests/cases/sequencer_$name.patch does not apply" >&2; exit 1; }
  echo "$copy"
}

# Run the bench on one copy of the sequencer; a case is its RTL file.
bench() {
  local rtl=$1 folder
  folder=$work/$(basename "$rtl" .sv)
  mkdir -p "$folder"
  SIGNOFF_DIR=$folder SEQUENCER_RTL=$rtl bash benches/sequencer.sh 2> "$folder.err"
}

expect() {
  local rtl=$1 output line
  shift
  if ! output=$(bench "$rtl"); then
    echo "MISS $rtl: the bench failed: $(tail -1 "$work/$(basename "$rtl" .sv).err")"
    misses=$((misses + 1))
    return
  fi
  for line in "$@"; do
    if ! grep -qx "$line" <<< "$output"; then
      echo "MISS $rtl: expected '$line', got: $(tr '\n' ' ' <<< "$output")"
      misses=$((misses + 1))
      return
    fi
  done
  echo "ok   $rtl: $*"
}

# A copy that must fail, and a word of the error that it must give
expect_error() {
  local rtl=$1 reason=$2 output error
  error=$work/$(basename "$rtl" .sv).err
  if output=$(bench "$rtl"); then
    echo "MISS $rtl: the bench exited 0 and printed: $(tr '\n' ' ' <<< "$output")"
    misses=$((misses + 1))
  elif grep -q "^failures = \|^reset_unknowns = " <<< "$output"; then
    echo "MISS $rtl: the bench failed but still printed a count"
    misses=$((misses + 1))
  elif ! grep -q "$reason" "$error"; then
    echo "MISS $rtl: the bench failed for another reason: $(tail -1 "$error")"
    misses=$((misses + 1))
  else
    echo "ok   $rtl: $(tail -1 "$error")"
  fi
}

# ---------------------------------------------------------------------------
# Sequencer bench
# ---------------------------------------------------------------------------
expect rtl/crila_sequencer.sv "failures = 0" "reset_unknowns = 0"

# ready at edge 15 fails the two checks of that edge in each of the 238
# wake-ups that clock through it (95 in each state of dual and 48 in the
# dual cases), the five checks of each of the six clock stops there, and
# the three checks after dual moved at edge 15 in either mode:
# 2 x 238 + 6 x 5 + 2 x 3.
expect "$(broken ready_early)" "failures = 512" "reset_unknowns = 0"

# ready is unknown once, when pd has risen and no clock has come yet.
expect "$(broken ready_unreset)" "reset_unknowns = 1"

# The counter left out of the clear looks clean while pd is high, and makes
# cm_en, ready and cm_en_q (dual high) unknown at every check of the 20
# cycles after pd falls: 3 outputs x 2 edges x 20 cycles.
expect "$(broken count_unreset)" "reset_unknowns = 120"

# dual held by a flop in the clear reads 0 through power-down and the
# first clock of each wake-up, so the Q outputs fail wherever dual is high.
expect "$(broken dual_cleared)" "failures = 1462" "reset_unknowns = 0"

# dual held by a flop on the clock is unknown at the first power-up until
# the clock runs: the three Q gain bits after pd rose. The bench sees it
# miss every move of dual in power-down with the clock stopped.
expect "$(broken dual_clocked)" "failures = 380" "reset_unknowns = 3"

# A latch left open while awake until ready takes every move of dual in
# the first 16 cycles of a wake-up.
expect "$(broken dual_open_awake)" "failures = 1042" "reset_unknowns = 0"

# Inputs that must fail
expect_error tests/cases/no_such_sequencer.sv    "no sequencer RTL"
expect_error "$(broken garbled)"     "could not build sequencer_tb"
expect_error "$(broken stops_early)" "no single checks"

# ---------------------------------------------------------------------------
# Flow figures
# ---------------------------------------------------------------------------
# Each case is a copy of the run folder tests/cases/flow_known, read by
# scripts/flow.sh --figures after one edit.
known=tests/cases/flow_known
drc_report=orfs/reports/sky130hd/crila_sequencer/base/5_route_drc.rpt
route_log=orfs/logs/sky130hd/crila_sequencer/base/5_2_route.log

figures() {
  local name=$1 edit=$2
  rm -rf "$work/$name"
  cp -r "$known" "$work/$name"
  (cd "$work/$name" && eval "$edit")
  SIGNOFF_DIR=$work/$name bash scripts/flow.sh --figures 2> "$work/$name.err"
}

# Two DRC violations and one antenna violation; a negative hold slack keeps
# its sign.
if output=$(figures known true) && [[ $output == "route_violations = 3
setup_slack_slow_ns = 12.345
hold_slack_slow_ns = -0.042
setup_slack_fast_ns = 20.500
hold_slack_fast_ns = 0.125
gate_failures = 3" ]]; then
  echo "ok   flow figures of $known"
else
  echo "MISS flow figures of $known: $(tr '\n' ' ' <<< "${output:-}") $(tail -1 "$work/known.err")"
  misses=$((misses + 1))
fi

# A case that must fail, and a word of the error that it must give
expect_flow_error() {
  local name=$1 edit=$2 reason=$3 output
  if output=$(figures "$name" "$edit"); then
    echo "MISS flow figures, $name: exited 0 and printed: $(tr '\n' ' ' <<< "$output")"
    misses=$((misses + 1))
  elif ! grep -q "$reason" "$work/$name.err"; then
    echo "MISS flow figures, $name: failed for another reason: $(tail -1 "$work/$name.err")"
    misses=$((misses + 1))
  else
    echo "ok   flow figures, $name: $(tail -1 "$work/$name.err")"
  fi
}

expect_flow_error no_drc_report      "rm $drc_report"                              "no 5_route_drc.rpt"
expect_flow_error garbled_drc_report "sed -i '2s/.*/Segmentation fault/' $drc_report" "not violations"
expect_flow_error stale_drc_report   "sed -i '4,6d' $drc_report"                      "last count"
expect_flow_error route_unfinished   "sed -i '/DRT-0198/d' $route_log"                "did not complete"
expect_flow_error no_timing_log      "rm final_timing.log"                            "no final_timing.log"
expect_flow_error untimed_corner     "sed -i 's/^hold_slack_fast_ns = .*/hold_slack_fast_ns = untimed/' final_timing.log" \
                                     "no single hold_slack_fast_ns"
expect_flow_error twice_printed      "echo 'setup_slack_slow_ns = 30.000' >> final_timing.log" \
                                     "no single setup_slack_slow_ns"
expect_flow_error no_antenna_count   "sed -i '/^antenna_violations/d' final_timing.log" "no single antenna_violations"
expect_flow_error no_gate_count      "sed -i '/^failures/d' gate/sequencer_tb.log"      "no single failures"
expect_flow_error no_gate_checks     "sed -i 's/^checks = .*/checks = 0/' gate/sequencer_tb.log" "made no check"

if (( misses > 0 )); then
  echo "$misses sequencer case(s) missed"
  exit 1
fi
echo "sequencer tests: every case as expected"
