#!/bin/sh
# Sequencer place and route

set -e

work=${1:?usage: run.sh WORK_FOLDER}
here=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Yosys's abc can hang where TMPDIR is long.
export TMPDIR=/tmp

mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$here/config.mk WORK_HOME=$work"
start=$(date +%s)

# run the stock flow
echo "seq flow: $orfs (log $work/flow.log)"
if ! $orfs > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "seq flow: the ORFS flow failed" >&2
    exit 1
fi

# time each corner on its own
results=$($orfs -s print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
for corner in slow fast; do
    key=$(echo $corner | tr a-z A-Z)_LIB_FILES
    libraries=$($orfs -s print-$key | sed -n "s/^$key: //p")
    echo "seq flow: timing at $corner ($libraries)"
    if ! SEQ_CORNER=$corner SEQ_RESULTS=$results SEQ_LIBS=$libraries SEQ_SDC=$here/constraint.sdc \
        openroad -no_init -no_splash -exit "$here/report.tcl" > "$work/timing_$corner.rpt" 2>&1; then
        tail -n 30 "$work/timing_$corner.rpt"
        echo "seq flow: timing at $corner failed" >&2
        exit 1
    fi
done

# collect the router's results
logs=$($orfs -s print-LOG_DIR | sed -n 's/^LOG_DIR: //p')
reports=$($orfs -s print-REPORTS_DIR | sed -n 's/^REPORTS_DIR: //p')
cp "$logs/5_2_route.log" "$work/route.log"
cp "$reports/5_route_drc.rpt" "$work/route_drc.rpt"

echo "seq flow: done in $(( $(date +%s) - start )) s"
