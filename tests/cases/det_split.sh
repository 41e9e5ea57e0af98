#!/bin/sh
# Detector output with the RF on the pair's gate alone, on MLA's gate alone, or on both.
# usage: tests/cases/det_split.sh CORNER [--at ...], from the project root after make netlists
set -e
mkdir -p build/cases

# kw_core and its detector with the two coupling caps on their own ports
sed -e 's/^\.subckt kw_det RF /.subckt kw_det_split RFP RFL /' \
    -e 's/^\(XCPA\) RF /\1 RFP /' -e 's/^\(XCGA\) RF /\1 RFL /' -e 's/^\(CwRF\) RF /\1 RFP /' \
    -e 's/^\.subckt kw_core RF /.subckt kw_core_split RFP RFL /' \
    -e 's/^\(XDET\) RF \(.*\) kw_det$/\1 RFP RFL \2 kw_det_split/' build/kw_core.spice >build/cases/kw_core_split.spice

corner=$1
shift
signoff sim tests/cases/det_split.toml det_split --corner "$corner" --samples 0 -j 2 \
  --out "build/cases/det_split_$corner" --at mode=0,1,2 "$@"
