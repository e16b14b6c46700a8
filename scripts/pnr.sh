#!/bin/bash
# Place and route the state machine
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

work=$root/build/pnr
results=$work/results/ihp-sg13g2/tac_fsm/base
reports=$work/reports/ihp-sg13g2/tac_fsm/base
logs=$work/logs/ihp-sg13g2/tac_fsm/base

fail() {
    echo "pnr: $*" >&2
    exit 1
}

# pull one figure out of a timing log
figure() {
    local value
    value=$(sed -n "s/^figure $2 //p" "$1" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 in ${1#$root/}"
    echo "$value"
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at the OpenROAD flow"
library=$FLOW_HOME/platforms/ihp-sg13g2/lib

# keep the settings of a calling make away from the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

# run the stock flow from a fresh folder
# The flow's own make lvs fails as installed here, so LVS is left out.
rm -rf "$work"
mkdir -p "$work"
echo "pnr: running the flow on tac_fsm, log in build/pnr/flow.log"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
        > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow failed"
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [[ -f $file ]] || fail "the flow left no ${file#$root/}"
done

# time the routed design at each logic corner alone, and take leakage at the typical one
run_sta() {
    local corner=$1 liberty=$2
    echo "pnr: timing at $corner ($liberty), log in build/pnr/timing_$corner.log"
    TAC_RESULTS=$results TAC_SDC=$root/flow/constraint.sdc TAC_LIBERTY=$library/$liberty \
        openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || fail "timing at $corner failed, see build/pnr/timing_$corner.log"
}
run_sta slow sg13g2_stdcell_slow_1p08V_125C.lib
run_sta fast sg13g2_stdcell_fast_1p32V_m40C.lib
run_sta typical sg13g2_stdcell_typ_1p20V_25C.lib

setup=$(figure "$work/timing_slow.log" setup_slack_ns)
hold=$(figure "$work/timing_fast.log" hold_slack_ns)
leakage=$(figure "$work/timing_typical.log" leakage_uw)

# count the detailed router's violations, and check its report against its last count
violations=$(grep -c "^violation type:" "$reports/5_route_drc.rpt" || true)
logged=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ -n $logged ]] || fail "no violation count in the detailed-route log"
[[ $violations == "$logged" ]] || fail "the detailed-route report lists $violations violations, its log $logged"

echo "pnr: setup at slow 1.08 V 125 C, hold at fast 1.32 V -40 C, leakage at typical 1.2 V 25 C, violations from the detailed-route report"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "leakage_uw = $leakage"
