#!/bin/sh
# Calibration logic through the stock OpenROAD flow
set -eu

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# Pick the design
# Each design has its own work folder, because CI signs off the channel and
# the bank at the same time.
[ $# -le 1 ] || fail "usage: sh flow/run_flow.sh [enkor_cal | enkor_bank_cal]"
design=${1:-enkor_cal}
case $design in
    enkor_cal)
        config=flow/config.mk
        sources="rtl/enkor_cal.sv"
        ;;
    enkor_bank_cal)
        config=flow/bank_config.mk
        sources="rtl/enkor_bank_cal.sv rtl/enkor_cal.sv"
        ;;
    *) fail "no flow for $design, only for enkor_cal and enkor_bank_cal" ;;
esac

# Check the start folder and the tools
[ -f "$config" ] || fail "start from the project's root"
for source in $sources; do
    [ -f "$source" ] || fail "$source is missing"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in make yosys openroad sta klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on the path"
done

root=$(pwd)
work=$root/build/flow/$design
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/$design/base

rm -rf "$work"
mkdir -p "$work/home"

# Keep the tools' settings folders in the work folder
HOME=$work/home
export HOME

# Work out KLayout's version once
# ORFS otherwise works it out again with klayout and a sort pipeline in every
# make and recipe line, well over a thousand processes in one run.
klayout_version=$(klayout -v | awk '{print $2}')
[ "$(printf '%s\n%s\n' 0.28.11 "$klayout_version" | sort -V | head -n 1)" = 0.28.11 ] ||
    fail "KLayout $klayout_version is older than 0.28.11"

# Run the flow to the final layout
echo "run_flow: OpenROAD flow of $design, log in build/flow/$design/flow.log" >&2
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/$config" \
    WORK_HOME="$work" NUM_CORES=2 KLAYOUT_VERSION="$klayout_version" \
    KLAYOUT_ENV_VAR_IN_PATH=valid finish) >"$work/flow.log" 2>&1 || {
    tail -n 20 "$work/flow.log" >&2
    fail "the flow failed"
}
for file in 6_final.gds 6_final.v 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Time the final netlist one corner at a time
for corner in slow fast; do
    case $corner in
        slow) library=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) library=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "run_flow: timing $design at the $corner corner" >&2
    DESIGN=$design LIBERTY=$library NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
        SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -threads 1 -exit flow/timing.tcl >"$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log" >&2
        fail "timing at the $corner corner failed"
    }
done

python3 -m flow.figures --design "$design" "$work"
