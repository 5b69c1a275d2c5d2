#!/usr/bin/env bash
set -euo pipefail

# the project's root without resolving links, so that a copy of the tree runs its own sources
ROOT=$(cd -L "$(dirname "$0")/.." && pwd -L)
WORK=${1:-$ROOT/build/flow}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)

# tools, kit and sources
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
test -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" || { echo "missing kit: sky130_fd_sc_hd under $PDK_ROOT" >&2; exit 1; }
test -f "$FLOW_HOME/platforms/sky130hd/config.mk" || { echo "missing platform: sky130hd under $FLOW_HOME" >&2; exit 1; }
test -f "$ROOT/rtl/lockctl.sv" || { echo "missing source: $ROOT/rtl/lockctl.sv" >&2; exit 1; }

# a fresh run, since the flow's own dependencies miss changes to the configuration
for part in logs objects reports results; do
    rm -rf "$WORK/$part/sky130hd/lockctl"
done

# the stock flow, through routing and the final report
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" finish >"$WORK/make.log" 2>&1; then
    tail -n 40 "$WORK/make.log" >&2
    echo "the flow failed; its log is $WORK/make.log" >&2
    exit 1
fi

RESULTS=$WORK/results/sky130hd/lockctl/base
REPORTS=$WORK/reports/sky130hd/lockctl/base
LOGS=$WORK/logs/sky130hd/lockctl/base
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$RESULTS/6_final.v" "$REPORTS/5_route_drc.rpt" "$LOGS/5_2_route.log"; do
    test -f "$file" || { echo "missing result: $file" >&2; exit 1; }
done

# the router's last count, which must agree with its report
drc=$(grep -Eo 'Number of violations = [0-9]+' "$LOGS/5_2_route.log" | tail -n 1 | grep -Eo '[0-9]+$' || true)
test -n "$drc" || { echo "no violation count in $LOGS/5_2_route.log" >&2; exit 1; }
listed=$(grep -c '^violation type' "$REPORTS/5_route_drc.rpt" || true)
if [ "$drc" != "$listed" ]; then
    echo "the router counted $drc violations and its report lists $listed" >&2
    exit 1
fi

# slack at each Liberty corner, one corner a session
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
figures=$WORK/figures.txt
: >"$figures"
for corner in slow fast; do
    case $corner in
        slow) liberty=$LIB/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) liberty=$LIB/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
    esac
    if ! LIBERTY=$liberty CORNER=$corner RESULTS=$RESULTS REPORTS=$REPORTS SDC=$ROOT/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/report.tcl" >"$WORK/report_$corner.log" 2>&1; then
        tail -n 20 "$WORK/report_$corner.log" >&2
        echo "the $corner timing read failed; its log is $WORK/report_$corner.log" >&2
        exit 1
    fi
    grep -E '^[a-z_]+ = -?[0-9.]+$' "$WORK/report_$corner.log" >>"$figures" || true
done
echo "drc_violations = $drc" >>"$figures"

# every figure once, or the run fails
for name in setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns drc_violations antenna_violations; do
    count=$(grep -c "^$name = " "$figures" || true)
    [ "$count" = 1 ] || { echo "figure $name found $count times" >&2; exit 1; }
done
cat "$figures"
