#!/usr/bin/env bash
# usage: flow/run.sh [work folder], by default $SIGNOFF_DIR
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd -P)
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
  echo "flow: give a work folder or set SIGNOFF_DIR" >&2
  exit 2
fi
for name in FLOW_HOME PDK_ROOT; do
  if [[ -z ${!name:-} ]]; then
    echo "flow: $name is not set" >&2
    exit 2
  fi
done
for tool in make openroad yosys klayout python3; do
  if ! command -v "$tool" >/dev/null; then
    echo "flow: $tool is not on the PATH" >&2
    exit 2
  fi
done

work=$(realpath -m "$work")
case "$work/" in
  "$root"/build/*) ;;
  "$root"/*)
    echo "flow: the work folder must lie outside the source tree or under build/" >&2
    exit 2
    ;;
esac
mkdir -p "$work"

cores=${NUM_CORES:-2}
results=$work/results/sky130hd/tcam_ctrl/base
reports=$work/reports/sky130hd/tcam_ctrl/base
logs=$work/logs/sky130hd/tcam_ctrl/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# a fresh run, since make would otherwise keep stale stages
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"

start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    finish >"$work/flow.log" 2>&1; then
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
fi
echo "flow: routed in $((SECONDS - start)) s" >&2

for corner in slow fast; do
  case $corner in
    slow) liberty=$libs/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) liberty=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  if ! FLOW_RESULTS="$results" FLOW_CORNER="$corner" FLOW_LIBERTY="$liberty" FLOW_SDC="$root/flow/constraint.sdc" \
      openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/sta.tcl" >"$work/sta_$corner.rpt" 2>&1; then
    echo "flow: timing at the $corner corner failed, see $work/sta_$corner.rpt" >&2
    exit 1
  fi
done

cd "$root"
python3 -m tcam.flow_report --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt" \
  --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt"
