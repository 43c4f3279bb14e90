#!/bin/sh
# hv_sar from RTL to routed GDS with the stock OpenROAD flow on sky130hd, in build/flow
#
# Every stage of the flow's default target runs. Its `make lvs` is left out, because the
# sky130hd deck as installed cannot read a resistor of the cells' CDL and fails.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=build/flow

cd "$root"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc can hang where TMPDIR is long
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=. NUM_CORES=2 TMPDIR=/tmp
