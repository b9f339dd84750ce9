#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
mkdir -p "$WORK"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# the flow writes results, logs and reports under its working folder
cd "$WORK"
rm -rf logs objects reports results
timeout 600 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
    > "$WORK/make.log" 2>&1 || fail "the flow failed, see $WORK/make.log"

ODB=$WORK/results/ihp-sg13g2/ctrl/base/6_final.odb
[ -f "$ODB" ] || fail "no $ODB"
LOGS=$WORK/logs/ihp-sg13g2/ctrl/base

# DRC count after the last pass of detailed routing
route_json=$LOGS/5_2_route.json
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$route_json") || fail "no detailed-routing violation count in $route_json"

# antenna and both corners' slack on the final layout
export CTRL_ODB=$ODB CTRL_SDC=$ROOT/flow/ctrl.sdc CTRL_SPEF=$WORK/results/ihp-sg13g2/ctrl/base/6_final.spef
export CTRL_SLOW_LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export CTRL_FAST_LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
openroad -no_init -no_splash -exit -threads 2 "$ROOT/flow/final_check.tcl" > "$WORK/final_check.log" 2>&1 \
    || fail "the final check failed, see $WORK/final_check.log"

value() {
    local found
    found=$(grep -E "^$1 = -?[0-9.]+(e-?[0-9]+)?$" "$WORK/final_check.log" | tail -1 || true)
    [ -n "$found" ] || fail "no '$1' in $WORK/final_check.log"
    echo "${found##* = }"
}

antenna=$(value antenna_violations)
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "violations = $(( drc + antenna ))"
echo "setup_slack_ns = $(value setup_slack_ns)"
echo "hold_slack_ns = $(value hold_slack_ns)"
