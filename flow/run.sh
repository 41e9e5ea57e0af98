#!/usr/bin/env bash
# kw_selftest routed by the stock flow, then timed at slow and fast
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
OUT=${KW_FLOW_OUT:-$ROOT/build/flow}
CONFIG=$ROOT/flow/kw_selftest/config.mk
RESULTS=$OUT/results/ihp-sg13g2/kw_selftest/base
LOGS=$OUT/logs/ihp-sg13g2/kw_selftest/base
REPORTS=$OUT/reports/ihp-sg13g2/kw_selftest/base

fail() {
  echo "flow: $1" >&2
  [ $# -lt 2 ] || tail -20 "$2" >&2
  exit 1
}

orfs() {
  make -C "$OUT" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" WORK_HOME="$OUT" NUM_CORES=2 "$@"
}

# every run starts empty, so that no report of an earlier run can stand in
rm -rf "$OUT"
mkdir -p "$OUT"
start=$(date +%s)

orfs route >"$OUT/orfs.log" 2>&1 || fail "the flow stopped (${OUT#$ROOT/}/orfs.log)" "$OUT/orfs.log"
[ -f "$RESULTS/5_route.odb" ] || fail "the flow wrote no routed design"

# the platform's rules and Liberty files, as the flow itself was given them
variable() {
  orfs --no-print-directory "print-$1" 2>/dev/null | sed -n "s/^$1: *//p" | sed "s/ *$//"
}
export KW_ODB=$RESULTS/5_route.odb
export KW_SDC=$ROOT/flow/kw_selftest/constraint.sdc
export KW_SPEF=$OUT/kw_selftest.spef
export KW_RCX_RULES
KW_RCX_RULES=$(variable RCX_RULES) || fail "the flow gave no RCX_RULES"
[ -f "$KW_RCX_RULES" ] || fail "no extraction rules from the flow: '$KW_RCX_RULES'"

openroad -no_init -no_splash -threads 2 -exit flow/extract.tcl >"$OUT/extract.log" 2>&1 \
  || fail "extraction stopped (${OUT#$ROOT/}/extract.log)" "$OUT/extract.log"

reports=()
for corner in slow fast; do
  KW_LIB=$(variable "${corner^^}_LIB_FILES") || fail "the flow gave no Liberty for the $corner corner"
  [ -f "$KW_LIB" ] || fail "no single Liberty file for the $corner corner: '$KW_LIB'"
  KW_CORNER=$corner KW_LIB=$KW_LIB openroad -no_init -no_splash -threads 2 -exit flow/timing.tcl \
    >"$OUT/timing_$corner.rpt" 2>&1 || fail "timing at $corner stopped (${OUT#$ROOT/}/timing_$corner.rpt)" "$OUT/timing_$corner.rpt"
  reports+=("$OUT/timing_$corner.rpt")
done

figures=$(python3 -m kaowake.flow --corners slow,fast --route-log "$LOGS/5_2_route.log" \
  --drc-report "$REPORTS/5_route_drc.rpt" "${reports[@]}") || fail "the reports could not be read"

# a summary on stderr, worded so that it is not read as a figure
cells=$(sed -n 's/^cells = //p' "$OUT/extract.log")
area=$(sed -n 's/^cell_area_um2 = //p' "$OUT/extract.log")
echo "flow: $cells cells, $area um2 without fillers, $(( $(date +%s) - start )) s" >&2
echo "$figures"
