#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
work=$root/build/flow
results=$work/results/ihp-sg13g2/ctrl/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

# The flow reads its defaults through a Python with yaml, and a failure there
# passes silently, so it gets the python3 on PATH without the project's
# virtual environment, and that one is checked first.
flow_path=$(tr : '\n' <<< "$PATH" | grep -vx "$root/.venv/bin" | paste -sd: -)
flow_python=$(PATH=$flow_path command -v python3) || { echo "flow: no python3 on PATH" >&2; exit 1; }
"$flow_python" -c 'import yaml' || { echo "flow: $flow_python has no yaml module" >&2; exit 1; }

# signoff's SDC procedures (at_mean_arrival), which lie beside the installed command;
# the SDC sources them through SIGNOFF_SDC_TCL
signoff_bin=$(command -v signoff) || { echo "flow: signoff is not installed" >&2; exit 1; }
export SIGNOFF_SDC_TCL="$(dirname "$(dirname "$(readlink -f "$signoff_bin")")")/sdc.tcl"
[ -f "$SIGNOFF_SDC_TCL" ] || { echo "flow: no $SIGNOFF_SDC_TCL beside signoff" >&2; exit 1; }

# the stock flow
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! PATH=$flow_path make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PYTHON_EXE="$flow_python" NUM_CORES="${NUM_CORES:-1}" > "$work/flow.log" 2>&1; then
  echo "flow: the stock flow stopped; see $work/flow.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s on ${NUM_CORES:-1} core(s)" > "$work/time.txt"

# each corner alone, with the committed SDC and the flow's parasitics
for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS_DIR=$results LIBERTY=$liberty CTRL_SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init -threads 1 flow/slack.tcl > "$work/timing_$corner.rpt" 2>&1 \
    || { echo "flow: timing at the $corner corner failed; see $work/timing_$corner.rpt" >&2; exit 1; }
done

python3 -m thips.flow "$work"
