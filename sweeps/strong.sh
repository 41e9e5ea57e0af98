#!/usr/bin/env bash
# Runs the chain at -40, -30 and -20 dBm at the four corners, for the largest level at
# which the word is still sliced, then tabulates every run into doc/strong.md
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/strong
. sweeps/source.sh
record_source "$out.source"
signoff sim signoff/kaowake.toml chain --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j "${JOBS:-4}" \
  --at pdbm=-40,-30,-20 --out "$out" >build/strong.log 2>&1
python3 sweeps/table.py strong "$out" doc/strong.md
