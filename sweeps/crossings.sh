#!/usr/bin/env bash
# Runs each block's shortest bench at the four crossings, and the chain at the hot ones,
# then tabulates signoff's row lines into doc/crossings.md
set -uo pipefail
cd "$(dirname "$0")/.."

jobs=${JOBS:-4}
out=build/crossings
. sweeps/source.sh
start_sweep "$out"

{
  for corner in ss_cold_high ff_hot_low ss_bcs_hot ff_wcs_cold; do
    for bench in nf op load loop vtoi det att bbtrip zero cmp; do
      echo "$bench $corner"
    done
  done
  echo "chain ff_hot_low"
  echo "chain ss_bcs_hot"
} | xargs -P "$jobs" -L 1 sh -c \
  'signoff sim sweeps/crossings.toml "$0" --corner "$1" --samples 0 --out '"$out"'/"$0.$1" >'"$out"'/"$0.$1.log" 2>&1'

python3 sweeps/table.py crossings "$out" doc/crossings.md
