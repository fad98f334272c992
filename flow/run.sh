#!/usr/bin/env bash
# Trim register through the stock flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh FOLDER" >&2
  exit 2
fi
here="$(cd "$(dirname "$0")" && pwd)"
mkdir -p "$1"
work="$(cd "$1" && pwd)"
log="$work/flow.log"

# Check the tools and the flow
for tool in yosys openroad klayout make; do
  if ! command -v "$tool" >/dev/null; then
    echo "flow: $tool is not installed" >&2
    exit 1
  fi
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp
flow=(make -f "$FLOW_HOME/Makefile" --no-print-directory DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work")

# Run one make target of the flow, showing the end of the log if it fails
step() {
  echo "flow: $1" >&2
  shift
  if ! "${flow[@]}" "$@" >> "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "flow: failed, log in $log" >&2
    exit 1
  fi
}

# Start from an empty work area, so that make reruns every step
cd "$work"
rm -rf logs objects reports results "$log"

step "synthesis" synth
step "floorplan" floorplan
step "placement" place
step "clock tree" cts
step "routing" route
step "final layout and extraction" finish
step "KLayout DRC of the final GDS" drc
for corner in slow fast; do
  step "timing at the $corner corner" run RUN_SCRIPT="$here/slack.tcl" RUN_LOG_NAME_STEM="slack_$corner" SLACK_CORNER="$corner"
done
echo "flow: done, reports in $work" >&2
