#!/usr/bin/env bash
# Runs the long project rows at every corner, of which the whole sign-off run keeps only the
# bounding ones, then tabulates signoff's row lines into doc/long.md
set -uo pipefail
cd "$(dirname "$0")/.."

jobs=${JOBS:-4}
out=build/long
. sweeps/source.sh
start_sweep "$out"

{
  echo "wake tt"
  echo "wake ss_hot"
  echo "wake ss_cold"
  echo "wake ff_cold"
  echo "wake_restart tt"
  for corner in tt ss_hot ss_cold ff_cold; do
    echo "chain58 $corner"
    echo "blank $corner"
  done
} | xargs -P "$jobs" -L 1 sh -c \
  'bench=$0; [ "$bench" = wake ] && [ "$1" != ss_hot ] && bench=wake_$1;
   signoff sim sweeps/long.toml "$bench" --corner "$1" --samples 0 --out '"$out"'/"$bench.$1" >'"$out"'/"$bench.$1.log" 2>&1'

python3 sweeps/table.py long "$out" doc/long.md
