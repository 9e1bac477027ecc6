#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# flow.sh   Sequencer through the stock OpenROAD flow, then gate-level bench
# ---------------------------------------------------------------------------
# With --figures, only the figures of an earlier run in $SIGNOFF_DIR are read.
set -euo pipefail

run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
if [[ -z ${TERM:-} || $TERM == dumb ]]; then
  export TERM=xterm
fi

cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

input=$run/flow_input
work=$run/orfs
results=$work/results/sky130hd/crila_sequencer/base
reports=$work/reports/sky130hd/crila_sequencer/base
logs=$work/logs/sky130hd/crila_sequencer/base
gate=$run/gate

fail() {
  echo "error: $*" >&2
  exit 1
}

config_value() {
  make --no-print-directory -s -f "$input/config.mk" -f - value <<< "value: ; @echo \$($1)"
}

if [[ ${1:-} != --figures ]]; then

  # Run-time inputs
  rm -rf "$input" "$work" "$gate"
  mkdir -p "$input" "$work" "$gate"
  cp rtl/crila_sequencer.sv flow/config.mk flow/constraint.sdc flow/final_timing.tcl "$input"/

  # Stock flow
  # Two threads, since the machine's cores are shared.
  start=$(date +%s)
  make -C "$FLOW_HOME" DESIGN_CONFIG="$input/config.mk" FLOW_INPUT="$input" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$run/flow.log" 2>&1 \
    || { tail -30 "$run/flow.log" >&2; fail "the OpenROAD flow failed (flow.log)"; }
  echo "flow took $(( $(date +%s) - start )) s" > "$run/flow_time.log"

  for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.v; do
    [[ -s $results/$file ]] || fail "the flow wrote no $file"
  done

  # Final timing and antennas, with the Liberty files that the flow used
  SLOW_LIB=$(config_value SLOW_LIB_FILES)
  FAST_LIB=$(config_value FAST_LIB_FILES)
  [[ -f $SLOW_LIB && -f $FAST_LIB ]] || fail "no Liberty file at '$SLOW_LIB' or '$FAST_LIB'"
  export SLOW_LIB FAST_LIB
  export FINAL_DB=$results/6_final.odb FINAL_SDC=$results/6_final.sdc FINAL_SPEF=$results/6_final.spef
  openroad -no_init -no_splash -exit "$input/final_timing.tcl" > "$run/final_timing.log" 2>&1 \
    || { tail -20 "$run/final_timing.log" >&2; fail "OpenSTA on the final database failed"; }

  # Gate-level bench
  # The PDK's functional cell models, with a unit delay on every cell
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$gate/sequencer_tb.vvp" \
    benches/sequencer_tb.sv "$results/6_final.v" \
    "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" > "$gate/build.log" 2>&1 \
    || { tail -20 "$gate/build.log" >&2; fail "Icarus could not build the gate-level bench"; }
  vvp -n "$gate/sequencer_tb.vvp" > "$gate/sequencer_tb.log" 2>&1 \
    || { tail -20 "$gate/sequencer_tb.log" >&2; fail "the gate-level bench did not finish"; }
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# A figure is the one line "name = number" of its log.
figure() {
  local log=$1 name=$2 pattern=$3 value
  [[ -f $log ]] || fail "no $(basename "$log")"
  value=$(awk -v name="$name" '$1 == name && $2 == "=" && NF == 3 { print $3 }' "$log")
  [[ -n $value && $(wc -l <<< "$value") -eq 1 && $value =~ $pattern ]] \
    || fail "no single $name in $(basename "$log")"
  echo "$value"
}

count='^[0-9]+$'
slack='^-?[0-9]+\.[0-9]+$'

# Detailed-route DRC
# Each violation in the report is three lines: type, sources and box.
[[ -f $reports/5_route_drc.rpt ]] || fail "no 5_route_drc.rpt"
drc=$(awk '
  /^[ \t]*violation type: /          { violations++; next }
  /^[ \t]*srcs:/ || /^[ \t]*bbox = / { next }
  /^[ \t]*$/                         { next }
                                     { unread++ }
  END { if (unread) print "unread"; else print violations + 0 }' "$reports/5_route_drc.rpt")
[[ $drc =~ $count ]] || fail "5_route_drc.rpt has lines that are not violations"

[[ -f $logs/5_2_route.log ]] && grep -q "DRT-0198" "$logs/5_2_route.log" \
  || fail "detailed routing did not complete (5_2_route.log)"
routed=$(awk '/DRT-0199/ { last = $NF } END { sub(/\.$/, "", last); print last }' "$logs/5_2_route.log")
[[ $routed == "$drc" ]] || fail "5_route_drc.rpt holds $drc violations, the router's last count is '$routed'"

# Antennas, slack and the gate-level bench
antennas=$(figure "$run/final_timing.log" antenna_violations "$count")

checks=$(figure "$gate/sequencer_tb.log" checks "$count")
(( checks > 0 )) || fail "the gate-level bench made no check"

setup_slow=$(figure "$run/final_timing.log" setup_slack_slow_ns "$slack")
hold_slow=$(figure "$run/final_timing.log" hold_slack_slow_ns "$slack")
setup_fast=$(figure "$run/final_timing.log" setup_slack_fast_ns "$slack")
hold_fast=$(figure "$run/final_timing.log" hold_slack_fast_ns "$slack")
gate_failures=$(figure "$gate/sequencer_tb.log" failures "$count")

echo "route_violations = $(( drc + antennas ))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "gate_failures = $gate_failures"
