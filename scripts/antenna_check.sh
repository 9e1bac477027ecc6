#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# antenna_check.sh   Magic antenna check of one drawn cell
# ---------------------------------------------------------------------------
# usage: antenna_check.sh GDS CELL
# Prints "CELL antenna_violations = N" and exits non-zero on any violation,
# and on a run that did not reach the end of the check.
set -euo pipefail

gds="${1:?usage: antenna_check.sh GDS CELL}"
cell="${2:?usage: antenna_check.sh GDS CELL}"
test -s "$gds" || { echo "error: no layout $gds" >&2; exit 2; }
rcfile="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
test -f "$rcfile" || { echo "error: no Magic startup file $rcfile" >&2; exit 2; }

# extraction writes .ext files beside the current folder
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
gds_path="$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")"
log="$(dirname "$gds_path")/$cell.antenna.log"

cat > "$work/antenna.tcl" <<TCL
gds read $gds_path
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts "antenna_check: no cell $cell"
    quit -noprompt
}
load $cell
select top cell
expand
extract do local
extract no all
extract all
antennacheck debug
antennacheck
puts "antenna_check: done"
quit -noprompt
TCL

( cd "$work" && magic -dnull -noconsole -rcfile "$rcfile" antenna.tcl < /dev/null ) > "$log" 2>&1 || true

# Only debug mode prints each violation, and only a finished check counts.
if ! grep -q "^antenna_check: done" "$log" || ! grep -q "antennacheck finished" "$log"; then
  grep -i "error\|antenna_check" "$log" | tail -5 >&2 || true
  echo "error: the antenna check of $cell did not finish (see $log)" >&2
  exit 2
fi
count=$(grep -c "Antenna violation detected" "$log" || true)
echo "$cell antenna_violations = $count"
if [ "$count" -ne 0 ]; then
  grep -A3 "Antenna violation detected" "$log" | grep -E "ratio|Gate rect" | head -20 >&2 || true
  exit 1
fi
