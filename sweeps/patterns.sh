#!/usr/bin/env bash
# Runs the chain with the 1010 and 1100 patterns at ss_cold and ff_cold, the clock phase
# stepped by 31 ns, then tabulates every run into doc/patterns.md
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/patterns
# beside the run folder, since signoff sim takes no --out that holds files of others
. sweeps/source.sh
record_source "$out.source"
signoff sim signoff/kaowake.toml chain --corner ss_cold,ff_cold --samples 0 -j "${JOBS:-4}" \
  --at word=43690,52428 --at clkdelay=1n,32n,63n,94n --out "$out" >build/patterns.log 2>&1
python3 sweeps/table.py patterns "$out" doc/patterns.md
