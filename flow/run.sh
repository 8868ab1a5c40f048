# ---------------------------------------------------------------------------
# run.sh   counter through the stock ORFS flow, RTL to routed GDS
# ---------------------------------------------------------------------------
# Every run clears its own outputs under build/flow first, so no figure can
# come from an older run. run.txt is written last, and only when every step
# passed.

set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME names the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT names the PDK folder}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
variant=product
tail=sky130hd/picket_counter/$variant

rm -rf "$work/logs/$tail" "$work/objects/$tail" "$work/reports/$tail" \
       "$work/results/$tail" "$work/run.txt" "$work/flow.log" "$work/time.txt"
mkdir -p "$work"

# OpenROAD runs on 2 threads; Yosys, ABC and KLayout on one. Tools that
# write into their working folder write into build/flow.
cd "$work"
status=0
/usr/bin/time -f "%e %U %S" -o "$work/time.txt" \
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        PICKET_ROOT="$root" \
        WORK_HOME="$work" \
        FLOW_VARIANT="$variant" \
        NUM_CORES=2 \
        finish > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    echo "run.sh: the ORFS flow failed ($status); see $work/flow.log" >&2
    exit 1
fi

export RESULTS_DIR=$work/results/$tail
export REPORTS_DIR=$work/reports/$tail
/usr/bin/time -f "%e %U %S" -a -o "$work/time.txt" \
    openroad -exit -no_init -threads 1 "$root/flow/power.tcl" \
        > "$work/logs/$tail/6_power_tt.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    echo "run.sh: the power report failed; see $work/logs/$tail/6_power_tt.log" >&2
    exit 1
fi

# Wall and CPU seconds of the flow and the power report together.
awk -v variant="$variant" '
    { wall += $1; cpu += $2 + $3 }
    END {
        print "status = passed"
        print "variant = " variant
        printf "wall_s = %.1f\ncpu_s = %.1f\n", wall, cpu
    }' "$work/time.txt" > "$work/run.txt"
