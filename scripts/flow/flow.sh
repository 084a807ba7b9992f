#!/usr/bin/env bash
# vouchop_cal through the OpenROAD flow on sg13g2_stdcell, then timed at the slow and fast corners
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${NUM_CORES:-2}
[[ $cores =~ ^[1-9][0-9]*$ ]] || fail "NUM_CORES must be a positive count, not '$cores'"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
kit=$PDK_ROOT/ihp-sg13g2

# Yosys's abc has hung here with a long TMPDIR, so its scratch files go to /tmp.
export TMPDIR=/tmp

for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
test -f "$flow_home/Makefile" || fail "no OpenROAD-flow-scripts Makefile in $flow_home"

# Extraction rules, worst case with the slow cells and best case with the fast ones
declare -A rc_rules=(
    [slow]=$kit/libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules
    [fast]=$kit/libs.tech/librelane/openrcx/ihp-sg13g2.min.magic.rules
)
for corner in slow fast; do
    test -f "${rc_rules[$corner]}" || fail "missing extraction rules ${rc_rules[$corner]}"
done

mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
design=ihp-sg13g2/vouchop_cal/base
rm -rf "$work" "$out/timing" "$out/runtime"
mkdir -p "$work" "$out/timing"

# The flow's final pictures start Qt, which wants a private runtime folder.
mkdir -m 700 "$out/runtime"
export XDG_RUNTIME_DIR=$out/runtime

orfs() {
    (cd "$out" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        FLOW_HOME="$flow_home" WORK_HOME="$work" NUM_CORES="$cores" "$@")
}

# Flow to a routed and filled block
start=$(date +%s)
orfs finish >"$out/flow.log" 2>&1 || fail "the flow failed, see $out/flow.log"
echo "flow: finish took $(( $(date +%s) - start )) s on $cores cores" >&2

odb=$work/results/$design/6_final.odb
test -s "$odb" || fail "the flow left no $odb"

# Routing violations
# The detailed router writes its report and its log line at the last iteration, and both must agree.
drc_report=$work/reports/$design/5_route_drc.rpt
route_log=$work/logs/$design/5_2_route.log
test -f "$drc_report" || fail "no detailed routing report $drc_report"
test -f "$route_log" || fail "no detailed routing log $route_log"
reported=$(grep -c '^ *violation type:' "$drc_report" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$route_log" | tail -n 1)
[[ $logged =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
[[ $reported == "$logged" ]] || fail "$drc_report lists $reported violations, $route_log $logged"

# Timing, one corner per session
declare -A setup hold
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
    [[ -n $liberty ]] || fail "the flow gives no $variable"

    TIMING_CORNER=$corner TIMING_DIR=$out/timing TIMING_LIBERTY=$liberty TIMING_ODB=$odb \
    TIMING_SDC=$root/flow/constraint.sdc TIMING_RCX_RULES=${rc_rules[$corner]} \
        openroad -no_init -exit "$root/flow/timing.tcl" >"$out/timing/$corner.log" 2>&1 ||
        fail "timing at the $corner corner failed, see $out/timing/$corner.log"

    figures=$out/timing/$corner.txt
    test -f "$figures" || fail "no timing figures in $figures"
    number='-?[0-9]+\.[0-9]+'
    setup[$corner]=$(sed -nE "s/^setup_slack_ns = ($number)$/\1/p" "$figures")
    hold[$corner]=$(sed -nE "s/^hold_slack_ns = ($number)$/\1/p" "$figures")
    [[ -n ${setup[$corner]} && -n ${hold[$corner]} ]] || fail "cannot read $figures"
done

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a + 0 < b + 0) ? a : b }'
}

echo "route_violations = $logged"
for corner in slow fast; do
    echo "setup_slack_${corner}_ns = ${setup[$corner]}"
    echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"
