#!/usr/bin/env bash
# Stock OpenROAD flow of the channel's logic
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?must be the folder of the stock flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
rm -rf results logs reports objects

export ESSRX_ROOT=$root
flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
design=ihp-sg13g2/essrx_logic/base
export FLOW_RESULTS=$work/results/$design
export FLOW_REPORTS=$work/reports/$design
export FLOW_SDC=$root/flow/logic.sdc

# run each stage of the flow
echo "flow: rtl/calibration.sv and rtl/walk_correction.sv on ihp-sg13g2 in $work"
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! "${flow[@]}" "$stage" >> flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow: stage $stage failed; see $work/flow.log" >&2
    exit 1
  fi
done

# time and check the final design at both corners
echo "flow: checks of the final design"
for corner in SLOW FAST; do
  files=$("${flow[@]}" "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p")
  [ -n "$files" ] || { echo "flow: the flow names no ${corner}_LIB_FILES" >&2; exit 1; }
  export "${corner}_LIB_FILES=$files"
done
if ! openroad -exit -no_init -threads 2 "$root/flow/final_checks.tcl" > checks.log 2>&1; then
  tail -n 30 checks.log >&2
  echo "flow: the final checks failed; see $work/checks.log" >&2
  exit 1
fi

# report the figures
python3 "$root/flow/report.py" checks.log "$FLOW_REPORTS/5_route_drc.rpt" "$work/logs/$design/5_2_route.log"
times > cpu.txt
awk 'NR == 2 { split($1 " " $2, part, /[ms ]/); print "flow: " part[1] * 60 + part[2] + part[4] * 60 + part[5] " s of CPU" }' cpu.txt
