#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# crossings.sh   Shortest bench of each block at the crossing corners
# ---------------------------------------------------------------------------
# Prints a Markdown table of signoff's own row lines, errors included. Each
# run has its own folder under build/crossings, and four run side by side
# unless CROSSING_JOBS says otherwise.

set -u
cd "$(dirname "$0")/.."

config=scripts/crossings.toml
out=build/crossings
jobs=${CROSSING_JOBS:-4}
corners="ss_105C_1v62 ff_n40C_1v62 ff_105C_1v62 tt_n40C_1v80 tt_105C_1v80
         ss_n40C_1v98 ss_n40C_1v62_rclow ff_105C_1v98_rchigh"
benches="startup transconductor divider loops function"

# the keeper is weakest hot and fast at the low supply
extra_ff_105C_1v62="powerdown wakeup"

# --report prints the table again from the runs already in build/crossings
if [ "${1:-}" != --report ]; then
rm -rf "$out" && mkdir -p "$out"
for corner in $corners; do
  list=$benches
  [ "$corner" = ff_105C_1v62 ] && list="$list $extra_ff_105C_1v62"
  for bench in $list; do
    echo "$corner $bench"
  done
done > "$out/runs"

run_one() {
  corner=$1 bench=$2
  folder=build/crossings/$corner/$bench
  mkdir -p "build/crossings/$corner"
  signoff sim scripts/crossings.toml "$bench" --corner "$corner" --out "$folder" \
    > "$folder.log" 2>&1
  echo $? > "$folder.exit"
}
export -f run_one
xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1"' < "$out/runs"
fi

echo "| Corner | Bench | signoff sim |"
echo "|---|---|---|"
status=0
while read -r corner bench; do
  folder=$out/$corner/$bench
  lines=$(grep -E "^row |ERROR|: error:" "$folder.log" | sed 's/|/\\|/g')
  if [ -z "$lines" ]; then
    lines="no row line printed (exit $(cat "$folder.exit"))"
  fi
  grep -qvE "^row [a-z0-9_]+, met " <<< "$lines" && status=1
  while IFS= read -r line; do
    echo "| $corner | $bench | $line |"
  done <<< "$lines"
done < "$out/runs"
exit $status
