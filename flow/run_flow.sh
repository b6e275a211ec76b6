#!/bin/sh
# ------------------------------------------------------------------------
# run_flow.sh  stock ORFS flow and corner timing of rowsieve_bist
# ------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# abc hangs under a long TMPDIR
export TMPDIR=/tmp

# Extra arguments are make variables, for example another VERILOG_FILES
flow_make() {
    nice make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------
# synthesis to final report
# ------------------------------------------------------------------------

flow_make "$@" finish > "$work/flow.log" 2>&1
status=$?
echo "$status" > "$work/flow_status"
if [ "$status" -ne 0 ]; then
    tail -n 20 "$work/flow.log" >&2
fi

# ------------------------------------------------------------------------
# timing, one corner a session
# ------------------------------------------------------------------------

if [ "$status" -eq 0 ]; then
    for corner in slow_hot slow_cold fast; do
        variable=$(echo "$corner" | tr '[:lower:]' '[:upper:]')_LIB_FILES
        liberty=$(flow_make -s "$@" "print-$variable" | sed -n "s/^$variable: //p")
        ROWSIEVE_CORNER=$corner \
        ROWSIEVE_LIBERTY=$liberty \
        ROWSIEVE_RESULTS=$work/results/sky130hd/rowsieve_bist/base \
        ROWSIEVE_REPORT=$work/timing_$corner.rpt \
        ROWSIEVE_SDC=$root/flow/constraint.sdc \
            nice openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" \
            > "$work/timing_$corner.log" 2>&1 \
            || echo "timing at the $corner corner stopped, see $work/timing_$corner.log" >&2
    done
fi

exec python3 "$root/flow/report.py" "$work"
