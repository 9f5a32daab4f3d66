#!/usr/bin/env bash
# Calibration logic through the kit's stock OpenROAD flow, then its routed figures
set -euo pipefail

# `make lvs` of the stock flow fails as installed, so LVS is left out here.

root=$(pwd)
source "$root/benches/cpu.sh"
source "$root/benches/slots.sh"
if [[ ! -f $root/rtl/rtl.mk || ! -f $root/flow/config.mk ]]; then
  echo "flow: run from the project's root" >&2
  exit 1
fi
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/amelok_logic/base
reports=$work/reports/ihp-sg13g2/amelok_logic/base
figures=$work/figures
export TMPDIR=/tmp

# fresh run
rm -rf "$work"
mkdir -p "$work" "$figures"

# RTL to routed block, up to the final report that writes 6_final.odb. The stock target
# 'finish' would also merge a GDS, which no figure reads. It takes a simulation slot for each of
# its two threads (NUM_CORES in flow/config.mk).
slot_take 2 || { echo "flow: no simulation slots" >&2; exit 1; }
status=0
(cd "$work" && make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  "$work/logs/ihp-sg13g2/amelok_logic/base/6_report.log") > "$work/flow.log" 2>&1 || status=$?
slot_give
if (( status != 0 )); then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the ORFS run failed (build/flow/flow.log)" >&2
  exit 1
fi

# One openroad session a corner, as sign-off reads the layout
for corner in slow fast typ; do
  slot_take 1 || { echo "flow: no simulation slot" >&2; exit 1; }
  status=0
  AMELOK_CORNER=$corner AMELOK_RESULTS=$results AMELOK_OUT=$figures \
    AMELOK_SDC=$root/flow/constraints.sdc PLATFORM_DIR=$flow_home/platforms/ihp-sg13g2 \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" \
    > "$figures/$corner.rpt" 2>&1 || status=$?
  slot_give
  if (( status != 0 )); then
    tail -n 40 "$figures/$corner.rpt" >&2
    echo "flow: the $corner report failed" >&2
    exit 1
  fi
done

# Gate-level run of the routed netlist from reset into LOCKED. It runs without delays, because
# Icarus 13 splits the SDF's escaped instance names at their dots and places almost none of them.
cell_models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
slot_take 1 || { echo "flow: no simulation slot" >&2; exit 1; }
status=0
iverilog -g2012 -o "$figures/locked_tb.vvp" "$root/flow/locked_tb.sv" "$results/6_final.v" \
  "$cell_models/sg13g2_stdcell.v" "$cell_models/sg13g2_udp.v" > "$figures/locked_tb.log" 2>&1 || status=$?
if (( status == 0 )); then
  vvp -n "$figures/locked_tb.vvp" +vcd="$figures/locked.vcd" > "$figures/locked.txt" 2>&1 || status=$?
fi
slot_give
if (( status != 0 )); then
  tail -n 20 "$figures/locked_tb.log" "$figures/locked.txt" >&2 || true
  echo "flow: the gate-level run failed" >&2
  exit 1
fi

# Icarus writes an adder's instance name (\checks.difference[18:0]\ALU_...) with its inner
# backslash bare, while OpenSTA looks for it doubled. Without this its cells get no activity.
sed -i '/^\$enddefinitions/,$!{/^\$scope/s/\\/\\\\/g}' "$figures/locked.vcd"

# power from that run's activity
slot_take 1 || { echo "flow: no simulation slot" >&2; exit 1; }
status=0
AMELOK_RESULTS=$results AMELOK_OUT=$figures AMELOK_SDC=$root/flow/constraints.sdc \
  PLATFORM_DIR=$flow_home/platforms/ihp-sg13g2 \
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/power.tcl" > "$figures/power.rpt" 2>&1 || status=$?
slot_give
if (( status != 0 )); then
  tail -n 40 "$figures/power.rpt" >&2
  echo "flow: the power report failed" >&2
  exit 1
fi

python3 "$root/flow/figures.py" \
  --drc "$reports/5_route_drc.rpt" \
  --slow "$figures/slow.rpt" \
  --fast "$figures/fast.rpt" \
  --typical "$figures/typ.rpt" \
  --locked "$figures/locked.txt" \
  --vcd "$figures/locked.vcd" \
  --power "$figures/power.rpt"

# keep the reports beside the bench's record
if [[ -n ${SIGNOFF_DIR:-} ]]; then
  cp "$reports/5_route_drc.rpt" "$figures"/{slow,fast,typ,power}.rpt "$figures/locked.txt" "$SIGNOFF_DIR"/
fi

cd "$work"
report_cpu bench_cpu_minutes
