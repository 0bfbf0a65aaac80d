#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow/sar_logic
results=$work/results/sky130hd/sar_logic/base
logs=$work/logs/sky130hd/sar_logic/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the flow does not see a changed config.mk, so every run starts empty
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
seconds=$(( $(date +%s) - start ))

# one session a corner, so that the forwarded clock's latency is that corner's own
for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    if ! SAR_LOGIC_CORNER=$corner SAR_LOGIC_LIB=$lib SAR_LOGIC_RESULTS=$results \
            SAR_LOGIC_SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -threads 2 -exit "$root/flow/slack.tcl" \
            > "$work/slack_$corner.log" 2>&1; then
        cat "$work/slack_$corner.log" >&2
        echo "flow: the slack session of the $corner corner failed" >&2
        exit 1
    fi
done

python3 "$root/flow/figures.py" \
    --route-log "$logs/5_2_route.log" \
    --route-metrics "$logs/5_2_route.json" \
    --slow "$work/slack_slow.log" \
    --fast "$work/slack_fast.log" \
    --seconds "$seconds"
