#!/usr/bin/env bash
# ----------------------------------------------------------------------
# flow.sh   stepfir_ctrl through ORFS, timed at slow and fast
# ----------------------------------------------------------------------

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
fail() { echo "flow.sh: $*" >&2; exit 1; }

[[ -n $run ]] || fail "give a run folder or set SIGNOFF_DIR"
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME holds no ORFS flow"
for tool in make openroad yosys klayout python3; do
    command -v $tool >/dev/null || fail "$tool not found"
done

run=$(realpath -m "$run")
[[ $run/ != "$(realpath "$FLOW_HOME")"/* ]] || fail "the run folder lies inside FLOW_HOME"
mkdir -p "$run" || exit 1

liberty=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
[[ -f $slow_lib && -f $fast_lib ]] || fail "no slow or fast Liberty under $liberty"

work=$run/orfs
results=$work/results/sky130hd/stepfir_ctrl/base
reports=$work/reports/sky130hd/stepfir_ctrl/base
logs=$work/logs/sky130hd/stepfir_ctrl/base

# ----------------------------------------------------------------------
# Stock flow, synthesis to the final report
# ----------------------------------------------------------------------
rm -rf "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/stepfir_ctrl/config.mk" \
        WORK_HOME="$work" OPENROAD_EXE="$(command -v openroad)" \
        YOSYS_EXE="$(command -v yosys)" > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log"
    fail "the flow failed, see $run/flow.log"
fi

# ----------------------------------------------------------------------
# Slow and fast corners on the routed block
# ----------------------------------------------------------------------
# Both corners share one session. The block has no generated clock, so
# their clock latencies do not mix.
cat > "$run/sta.tcl" <<'TCL'
define_corners slow fast
read_liberty -corner slow $env(SLOW_LIB)
read_liberty -corner fast $env(FAST_LIB)
read_db $env(RESULTS)/6_final.odb
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
read_spef -corner slow $env(RESULTS)/6_final.spef
read_spef -corner fast $env(RESULTS)/6_final.spef

if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}

set setup_worst 1e30
set hold_worst  1e30
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
    set hold  [expr {[sta::worst_slack_scene $scene min] * 1e9}]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        error "no constrained path at the $corner corner"
    }
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    report_checks -scenes $corner -path_delay min_max -group_path_count 5 \
        -format full_clock_expanded > $env(RUN)/paths_$corner.rpt
    set setup_worst [expr {min($setup_worst, $setup)}]
    set hold_worst  [expr {min($hold_worst, $hold)}]
}
puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
TCL

if ! RUN=$run RESULTS=$results SDC=$root/flow/stepfir_ctrl/constraint.sdc \
        SLOW_LIB=$slow_lib FAST_LIB=$fast_lib \
        openroad -no_init -threads 2 -exit "$run/sta.tcl" > "$run/sta.log" 2>&1; then
    tail -n 20 "$run/sta.log"
    fail "timing failed, see $run/sta.log"
fi
grep -E '^(slow|fast) corner: ' "$run/sta.log"
for figure in setup_slack_ns hold_slack_ns; do
    line=$(grep -E "^$figure = -?[0-9]+\.[0-9]+\$" "$run/sta.log")
    [[ $(grep -c . <<< "$line") == 1 ]] || fail "no single $figure line in $run/sta.log"
    echo "$line"
done

# ----------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------
# Routing DRC is counted from the final report of the detailed router,
# which is empty when clean. Antenna violations are the violating nets of
# the last check_antennas after routing, from the route metrics, and its
# own report must then be empty too.
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
route_metrics=$logs/5_2_route.json
for file in "$drc_report" "$antenna_report" "$route_metrics"; do
    [[ -f $file ]] || fail "no $file"
done

drc=$(grep -c '^violation type:' "$drc_report")
[[ $drc =~ ^[0-9]+$ ]] || fail "cannot read $drc_report"
antenna=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__antenna__violating__nets"]
assert isinstance(value, int) and value >= 0
print(value)' "$route_metrics") || fail "no antenna count in $route_metrics"
if (( antenna == 0 )) && [[ -s $antenna_report ]]; then
    fail "$antenna_report lists violations that the metrics do not count"
fi

echo "routing DRC violations $drc, antenna violations $antenna"
echo "violations = $((drc + antenna))"
