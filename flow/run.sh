#!/bin/bash
# KRIQ control logic through the stock flow
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build}/flow")
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/kriq_ctrl/base
logs=$work/logs/ihp-sg13g2/kriq_ctrl/base
start=$(date +%s)

# start from nothing, so no result of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

# synthesis to routed layout
echo "flow: stock flow in $work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# extract and time each corner in sessions of its own
# adjust_rc compounds within an openroad session, so each corner extracts
# afresh. The RC spread is that of the kit's other extraction rule sets.
for corner in slow fast; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C; rc=1.12 ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C; rc=0.88 ;;
    esac
    echo "flow: extraction and timing at the $corner corner"
    FLOW_ODB=$results/6_final.odb FLOW_RCX_RULES=$platform/IHP_rcx_patterns.rules \
        FLOW_RC_SCALE=$rc FLOW_SPEF=$work/$corner.spef \
        openroad -no_init -exit -threads 1 "$root/flow/extract.tcl" > "$work/extract_$corner.log" 2>&1
    FLOW_LIB=$platform/lib/$lib.lib FLOW_NETLIST=$results/6_final.v \
        FLOW_SDC=$root/flow/constraint.sdc FLOW_SPEF=$work/$corner.spef \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1
done

# figures
python3 "$root/flow/flow_figures.py" --slow "$work/sta_slow.log" --fast "$work/sta_fast.log" \
    --route "$logs/5_2_route.json" --finish "$logs/6_report.json" --seconds $(($(date +%s) - start))
