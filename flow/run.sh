#!/bin/sh
# lawfulresidue logic: stock OpenROAD flow on sky130hd, then setup/hold slack, violations, power
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
export TMPDIR=/tmp
rtl=$(make -s -C "$root" print-rtl)
cores=${FLOW_CORES:-2}
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" \
  RTL_FILES="$rtl" LR_FLOW_DIR="$root/flow" NUM_CORES="$cores" > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" | sed 's/=/:/g' >&2; echo "logic_flow: the flow failed; log $work/flow.log" >&2; exit 1; }
plat=$FLOW_HOME/platforms/sky130hd
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export LR_RESULTS="$work/results/sky130hd/lawfulresidue_logic/base"
export LR_TLEF="$plat/lef/sky130_fd_sc_hd.tlef" LR_SCLEF="$plat/lef/sky130_fd_sc_hd_merged.lef"
for c in slow:ss_n40C_1v60 fast:ff_n40C_1v95 typ:tt_025C_1v80; do
  LR_CORNER=${c%%:*} LR_LIB=$lib/sky130_fd_sc_hd__${c#*:}.lib openroad -exit -no_init -no_splash \
    "$root/flow/report.tcl" > "$work/report_${c%%:*}.log" 2>&1 \
    || { echo "logic_flow: report at ${c%%:*} failed; log $work/report_${c%%:*}.log" >&2; exit 1; }
  grep -E '^[a-z_]+ = ' "$work/report_${c%%:*}.log"
done
drc="$work/reports/sky130hd/lawfulresidue_logic/base/5_route_drc.rpt"
[ -f "$drc" ] || { echo "logic_flow: no routing report $drc" >&2; exit 1; }
echo "route_violations = $(grep -c 'violation type' "$drc" || true)"
