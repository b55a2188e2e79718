#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
: "${FLOW_HOME:?FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts}"

work=$root/build/flow
results=$work/results/ihp-sg13g2/wake_seq/base
reports=$work/reports/ihp-sg13g2/wake_seq/base
cell_verilog=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

# FLOW
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish drc > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

# TIMING AND MARKERS
export FLOW_RESULTS=$results
for corner in slow fast; do
  FLOW_CORNER=$corner openroad -exit -no_init -no_splash -threads 2 flow/timing.tcl > "$work/timing_$corner.log" 2>&1 ||
    { tail -n 20 "$work/timing_$corner.log"; exit 1; }
done
openroad -exit -no_init -no_splash -threads 2 flow/markers.tcl > "$work/markers.log" 2>&1 ||
  { tail -n 20 "$work/markers.log"; exit 1; }

# ROUTED NETLIST
# The final netlist has no fill cells, and every other cell has a model in
# the kit. The models carry zero delays, so this run checks function and
# reset, and the timing is left to the two sessions above.
iverilog -g2012 -Wno-timescale -o "$work/routed.vvp" tests/logic/wake_seq_tb.sv "$results/6_final.v" \
  "$cell_verilog/sg13g2_stdcell.v" "$cell_verilog/sg13g2_udp.v" > "$work/routed_iverilog.log" 2>&1 ||
  { cat "$work/routed_iverilog.log"; exit 1; }
vvp -n "$work/routed.vvp" > "$work/routed.log" || { cat "$work/routed.log"; exit 1; }
grep '^FAIL' "$work/routed.log" || true

# FIGURES
python3 flow/figures.py --timing "slow=$work/timing_slow.log" --timing "fast=$work/timing_fast.log" \
  --markers "$work/markers.log" --drc "$reports/6_drc.lyrdb" --routed "$work/routed.log"
