#!/bin/sh
# lawfulresidue logic: stock OpenROAD flow on sky130hd, then setup/hold slack, violations, power
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
export TMPDIR=/tmp
rtl=$(make -s -C "$root" print-rtl)
cores=${FLOW_CORES:-4}   # four threads: detailed routing is most of the time
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" \
  RTL_FILES="$rtl" LR_FLOW_DIR="$root/flow" NUM_CORES="$cores" > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" | sed 's/=/:/g' >&2; echo "logic_flow: the flow failed; log $work/flow.log" >&2; exit 1; }
# activity: the routed netlist (kit cell models, flops unit delay) in 384 conversions after reset; the RTL must
# give the same codes
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
res=$work/results/sky130hd/lawfulresidue_logic/base
pw=$work/power
mkdir -p "$pw"
iverilog -g2012 -o "$pw/rtl.vvp" $rtl "$root/tests/logic_power.sv" > "$pw/build.log" 2>&1 \
  && iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$pw/gl.vvp" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
       "$res/6_final.v" "$root/tests/logic_power.sv" >> "$pw/build.log" 2>&1 \
  || { echo "logic_flow: activity bench build failed; log $pw/build.log" >&2; exit 1; }
(cd "$pw" && vvp -n rtl.vvp > rtl.log && mv logic_power.vcd rtl.vcd && vvp -n gl.vvp > gl.log) \
  || { echo "logic_flow: activity run failed; logs in $pw" >&2; exit 1; }
rm -f "$pw/rtl.vcd"
act_rtl=$(grep '^activity run' "$pw/rtl.log" || true)
act_gl=$(grep '^activity run' "$pw/gl.log" || true)
case $act_gl in *", 0 unknown") ;; *) echo "logic_flow: activity run: '$act_gl'" >&2; exit 1 ;; esac
[ "$act_gl" = "$act_rtl" ] \
  || { echo "logic_flow: routed netlist '$act_gl', RTL '$act_rtl'" >&2; exit 1; }
echo "$act_gl" | sed 's/^activity run = \([0-9]*\) dclk.*/activity_dclks = \1/'
export LR_VCD="$pw/logic_power.vcd"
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
rm -f "$LR_VCD"
echo "route_violations = $(grep -c 'violation type' "$drc" || true)"
