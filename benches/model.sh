#!/bin/bash
# ---------------------------------------------------------------------------
# model.sh   Model bench: block runs, macro run and real-number model
# ---------------------------------------------------------------------------
set -euo pipefail

root=$PWD
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
export SIGNOFF_HEADER SIGNOFF_NETLIST
cd "$SIGNOFF_DIR"

# ngspice settings of signoff's own decks
cat > .spiceinit <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( \$sourcepath '$root' )
EOF

# The sequencer's d_cosim model names its library as \$ROOT/build/..., which
# signoff fills in for plain decks only. A link of that name in the run folder
# lets the same subcircuit load it here.
ln -sfn "$root" '$ROOT'

fail() {
  echo "error: $*" >&2
  exit 1
}

run_spice() {
  local name=$1 deck=$2
  ngspice -b "$root/benches/$deck" > "$name.log" 2>&1 || { tail -20 "$name.log" >&2; fail "$name run failed"; }
  if grep -qiE "error|fatal|cannot open|failed" "$name.log"; then
    grep -iE "error|fatal|cannot open|failed" "$name.log" | head -5 >&2
    fail "$name run reported a failure"
  fi
}

figures() {
  python3 "$root/benches/model_figures.py" "$@"
}

# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

run_spice core model_core.sp
figures levels core.log > core_levels.sp
run_spice front model_front.sp
figures parameters core.log front.log --vdd "$SIGNOFF_VDD" > model_parameters.txt

# ---------------------------------------------------------------------------
# Whole macro
# ---------------------------------------------------------------------------

test -f "$root/build/sequencer/crila_sequencer_cosim.so" || fail "no sequencer library: run make sequencer"
run_spice macro model_macro.sp

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

iverilog -g2012 -o model.vvp "$root/benches/model_tb.sv" "$root/rtl/crila_model.sv" \
  "$root/rtl/crila_sequencer.sv" > model_build.log 2>&1 || { cat model_build.log >&2; fail "model build failed"; }
vvp -n model.vvp +model_parameters=model_parameters.txt +vdd="$SIGNOFF_VDD" > model.log 2>&1 \
  || { tail -20 model.log >&2; fail "model run failed"; }
if grep -qiE "error|fatal" model.log; then
  grep -iE "error|fatal" model.log | head -5 >&2
  fail "model run reported a failure"
fi

figures figures model_parameters.txt macro.log model.log
