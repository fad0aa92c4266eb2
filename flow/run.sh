#!/usr/bin/env bash
# ============================================================================
# run.sh : stock flow of sram_cal, then timing and route checks
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/sram_cal/base
reports=$work/reports/sky130hd/sram_cal/base
logs=$work/logs/sky130hd/sram_cal/base

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# Stock flow to the routed and filled layout
# The flow's make lvs fails as installed, so no LVS is run here.
if ! PROJECT_ROOT=$root make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# Sign-off timing, one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    if ! ODB=$results/6_final.odb SPEF=$results/6_final.spef LIB=$lib \
            SDC=$root/flow/constraint.sdc \
            openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

python3 "$root/flow/figures.py" \
    --timing "slow=$work/sta_slow.log" "fast=$work/sta_fast.log" \
    --route-log "$logs/5_2_route.log"

echo "flow: wall time $(( $(date +%s) - start )) s"
