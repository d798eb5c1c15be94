#!/bin/bash
# Block benches at the crossings of the ranges
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
config=benches/crossings.toml
work=$root/build/crossings
jobs=${JOBS:-2}
benches="startup ea_loop ladder_ratio sense_loop comparator ramp_slope blanking vco_law zcd_trip driver_dead power_ron logic_set"
corners="ss_cold_4v2 ff_hot_3v3 ss_hot_3v3 ss_fast_passives ff_slow_passives"
mkdir -p "$work"
cd "$root"

# run one bench at one corner, in a folder of its own
run_one() {
  bench=$1
  corner=$2
  out=$work/${bench}_$corner
  if signoff sim "$config" "$bench" --corner "$corner" --samples 0 --out "$out" > "$out.log" 2>&1; then
    echo "done $bench at $corner"
  else
    echo "missed rows or failed: $bench at $corner (see $out.log)"
  fi
}
export -f run_one
export config work

# run every pair, then gather the rows
for corner in $corners; do
  for bench in $benches; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1"'

summary=$work/summary.txt
: > "$summary"
status=0
for corner in $corners; do
  for bench in $benches; do
    log=$work/${bench}_$corner.log
    echo "== $bench at $corner" >> "$summary"
    if [ ! -s "$log" ]; then
      echo "no log" >> "$summary"
      status=1
      continue
    fi
    grep -E "^$bench |^row |rror|failed" "$log" >> "$summary" || echo "no figure printed" >> "$summary"
  done
done
cat "$summary"
echo "summary in $summary"
exit $status
