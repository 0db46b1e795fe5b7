#!/usr/bin/env bash
# Runs the stock ORFS flow on cauxo_search, times the routed block at ss and ff and
# reports its power at ff_100C_1v95, the hot fast corner, where leakage is worst.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/cauxo_search/base
logs=$work/logs/sky130hd/cauxo_search/base
lib_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
cores=${NUM_CORES:-$(nproc)}

fail() {
    echo "flow: $1" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"

rm -rf "$work"
mkdir -p "$work/sta" "$work/power"
cd "$work"

# Stock flow, with every result under build/flow. ORFS writes a few
# scratch files into its working folder, so it starts from there.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" > flow.log 2>&1 || { tail -n 40 flow.log >&2; fail "the ORFS flow failed"; }

for file in 6_final.v 6_final.spef 6_final.odb; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# STA at each corner, one corner a session
for corner in ss_100C_1v60 ff_n40C_1v95; do
    STA_LIBERTY=$lib_dir/sky130_fd_sc_hd__$corner.lib FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta/$corner.rpt" 2>&1 \
        || { tail -n 20 "sta/$corner.rpt" >&2; fail "STA at $corner failed"; }
    if grep -E '^Error' "sta/$corner.rpt" >&2; then
        fail "STA at $corner reported an error"
    fi
done

# Power with en low (standby) and high, each in its own session
for mode in standby:0 active:1; do
    name=${mode%:*}
    STA_LIBERTY=$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib FLOW_RESULTS=$results SEARCH_EN=${mode#*:} \
        sta -no_init -no_splash -exit "$root/flow/power.tcl" > "power/$name.rpt" 2>&1 \
        || { tail -n 20 "power/$name.rpt" >&2; fail "power analysis ($name) failed"; }
    if grep -E '^Error' "power/$name.rpt" >&2; then
        fail "power analysis ($name) reported an error"
    fi
done

bash "$root/flow/figures.sh" "$work"
