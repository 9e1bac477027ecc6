#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# antenna.sh   Known answers of the layout antenna check
# ---------------------------------------------------------------------------
set -uo pipefail

cd "$(dirname "$0")/.."
work=$(mktemp -d /tmp/antenna_tests.XXXXXX)
trap 'rm -rf "$work"' EXIT
misses=0
rcfile="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

draw() {
  local name=$1
  shift
  env "$@" CASE_OUT="$work/$name.gds" magic -dnull -noconsole -rcfile "$rcfile" \
    tests/cases/antenna_track.tcl < /dev/null > "$work/$name.draw.log" 2>&1
  grep -q "^antenna_track:" "$work/$name.draw.log" && test -s "$work/$name.gds" \
    || { echo "error: tests/cases/antenna_track.tcl drew no $name" >&2; exit 1; }
}

# A case gives the check's exit status and the line it must print.
expect() {
  local label=$1 status=$2 line=$3 gds=$4 cell=$5 output code
  output=$(bash scripts/antenna_check.sh "$gds" "$cell" 2> "$work/$label.err")
  code=$?
  if [[ $code -ne $status ]]; then
    echo "MISS $label: exit $code, expected $status: $output $(tail -1 "$work/$label.err")"
    misses=$((misses + 1))
  elif [[ -n $line ]] && ! grep -qx "$line" <<< "$output"; then
    echo "MISS $label: expected '$line', got '$output'"
    misses=$((misses + 1))
  elif [[ -z $line && -n $output ]]; then
    echo "MISS $label: printed a count where none may be: $output"
    misses=$((misses + 1))
  else
    echo "ok   $label: exit $code ${output:-$(tail -1 "$work/$label.err")}"
  fi
}

# Two gates on bare tracks, each its own violation; diodes clear both.
draw bare CASE_GATES=2
draw diodes CASE_GATES=2 CASE_DIODE=1
expect two_bare_gates 1 "antenna_track antenna_violations = 2" "$work/bare.gds" antenna_track
expect two_diodes     0 "antenna_track antenna_violations = 0" "$work/diodes.gds" antenna_track

# Inputs that must fail without a count
printf 'not a layout\n' > "$work/garbled.gds"
expect missing_layout 2 "" "$work/none.gds" antenna_track
expect garbled_layout 2 "" "$work/garbled.gds" antenna_track
expect unknown_cell   2 "" "$work/bare.gds" no_such_cell

if (( misses > 0 )); then
  echo "$misses antenna case(s) missed"
  exit 1
fi
echo "antenna tests: every case as expected"
