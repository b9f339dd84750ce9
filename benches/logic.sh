#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
BUILD=$ROOT/build/ctrl
WORK=$BUILD/logic
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$WORK"
cd "$ROOT"

fail() {
    echo "logic: $*" >&2
    exit 1
}

# figure NAME LOG: the one "NAME = integer" line of a run
figure() {
    local lines
    lines=$(grep -E "^$1 = [0-9]+$" "$2" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" = 1 ] || fail "no single '$1 = N' line in $2"
    echo "${lines##* = }"
}

run() {
    local name=$1
    shift
    iverilog -g2012 -o "$WORK/$name.vvp" "$@" > "$WORK/$name.build.log" 2>&1 \
        || fail "$name does not build, see $WORK/$name.build.log"
    vvp -n "$WORK/$name.vvp" > "$WORK/$name.log" 2>&1 \
        || fail "$name stopped with an error, see $WORK/$name.log"
}

# gate netlist from the current rtl, so a change there is always simulated
rm -f "$WORK/ctrl_synth.v" "$WORK/ctrl_cells.v"
yosys -c flow/synth.tcl -- "$WORK/ctrl_synth.v" "$WORK/ctrl_cells.v" > "$WORK/synth.log" 2>&1 \
    || fail "synthesis failed, see $WORK/synth.log"
for netlist in "$WORK/ctrl_synth.v" "$WORK/ctrl_cells.v"; do
    [ -s "$netlist" ] || fail "no $netlist from synthesis"
done
LIBRARY=("$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v")

# cells against the rtl in one run, then the reset alone on each
run bench rtl/ctrl.sv "${LIBRARY[@]}" "$WORK/ctrl_cells.v" tb/ctrl_tb.sv
run reset_rtl rtl/ctrl.sv tb/ctrl_reset_tb.sv
run reset_gates "${LIBRARY[@]}" "$WORK/ctrl_synth.v" tb/ctrl_reset_tb.sv

checks=$(figure checks_failed "$WORK/bench.log")
comparisons=$(figure comparisons "$WORK/bench.log")
[ "$comparisons" -gt 0 ] || fail "the cells were never compared with the rtl in $WORK/bench.log"
disagreements=$(figure disagreements "$WORK/bench.log")
failures=$(figure failures "$WORK/bench.log")
[ "$failures" = $(( checks + disagreements )) ] \
    || fail "failures is not checks plus disagreements in $WORK/bench.log"
unknown_rtl=$(figure unknown_outputs "$WORK/reset_rtl.log")
unknown_gates=$(figure unknown_outputs "$WORK/reset_gates.log")

echo "checks_failed = $checks"
echo "comparisons = $comparisons"
echo "disagreements = $disagreements"
echo "unknown_outputs_rtl = $unknown_rtl"
echo "unknown_outputs_gates = $unknown_gates"
echo "failures = $failures"
echo "unknown_outputs = $(( unknown_rtl > unknown_gates ? unknown_rtl : unknown_gates ))"
