#!/bin/bash
# ------------------------------------------------------------------------------
# run.sh    sequencer through the OpenROAD flow to detailed routing
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(cd "$root" && realpath -m "${FLOW_WORK:-build/flow}")
threads=${FLOW_THREADS:-1}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

case "$work" in
    "$root"/build/*) ;;
    *) echo "run.sh: $work is not under $root/build" >&2; exit 1 ;;
esac

# Flow
# Each run starts clean, because make does not see a change of config.mk.
# It runs from the work folder, since the flow reads settings.mk from there.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base
      NUM_CORES="$threads" OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")

if ! "${flow[@]}" route >flow.log 2>&1; then
    tail -30 flow.log >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Timing after routing, one corner at a time
results=$work/results/ihp-sg13g2/krimar_seq/base
libs=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A liberty=(
    [slow]=$libs/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib
)

for corner in slow fast; do
    if ! FLOW_CORNER=$corner FLOW_RESULTS="$results" FLOW_REPORT="$work/timing_$corner.rpt" \
         FLOW_LIBERTY="${liberty[$corner]}" FLOW_SDC="$root/flow/krimar_seq.sdc" \
         FLOW_RCX_RULES="$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules" \
         openroad -no_init -exit -threads "$threads" "$root/flow/report.tcl" >"timing_$corner.log" 2>&1; then
        tail -30 "timing_$corner.log" >&2
        echo "run.sh: timing at $corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done

# Figures
cd "$root"
python3 -m meas.flow --route-log "$work/logs/ihp-sg13g2/krimar_seq/base/5_2_route.log" \
    --slow "$work/timing_slow.rpt" --fast "$work/timing_fast.rpt"
