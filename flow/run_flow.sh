#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds sky130A}"
root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:?give a run folder or set SIGNOFF_DIR}}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/sky130hd/sequencer/base
reports=$run/reports/sky130hd/sequencer/base
route_log=$run/logs/sky130hd/sequencer/base/5_2_route.log

fail() { echo "run_flow: $*" >&2; exit 1; }

# Yosys's abc can hang on a long TMPDIR.
export TMPDIR=/tmp

orfs() { make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2 "$@"; }

# FLOW
cd "$run"
if ! orfs >"$run/flow.log" 2>&1; then
    tail -40 "$run/flow.log" >&2
    fail "the flow failed (log in $run/flow.log)"
fi

# The router leaves its DRC report empty when it ends clean.
for file in "$results/6_final.odb" "$results/6_final.spef" "$route_log"; do
    [ -s "$file" ] || fail "missing $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# SIGNOFF TIMING AND ANTENNAS
# The final database is timed with one Liberty corner loaded at a time.
cat >"$run/final_check.tcl" <<'TCL'
read_db $::env(RESULTS)/6_final.odb
if { $::env(CHECK) == "antennas" } {
    set count [check_antennas -report_file $::env(RUN)/antennas.rpt]
    puts "antenna_violations = $count"
    exit
}
read_liberty $::env(LIB)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
foreach check {max min} {
    set slack [sta::worst_slack -$check]
    if { abs($slack) > 1e6 } { error "no constrained path ($check)" }
    puts "worst_$check = [format %.4f $slack]"
}
exit
TCL

check() {
    RUN=$run RESULTS=$results SDC=$root/flow/sequencer.sdc CHECK=$1 LIB=${2:-} \
        openroad -no_init -no_splash -exit "$run/final_check.tcl" >"$run/check_$1.log" 2>&1 \
        || fail "openroad check $1 failed (log in $run/check_$1.log)"
}
figure() {
    sed -n "s/^$2 = \(-\?[0-9.]*\)$/\1/p" "$run/check_$1.log" | grep -E '^-?[0-9]' | tail -1
}

check antennas
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -f "$lib" ] || fail "no Liberty file for the $corner corner"
    check "$corner" "$lib"
done

# FIGURES
antennas=$(figure antennas antenna_violations)
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc_log=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\./\1/p' "$route_log" | tail -1)
[ "$drc" = "$drc_log" ] || fail "the DRC report has $drc violations and the route log ${drc_log:-none}"
[ -n "$antennas" ] || fail "no antenna count in $run/check_antennas.log"
for corner in slow fast; do
    setup=$(figure "$corner" worst_max)
    hold=$(figure "$corner" worst_min)
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $run/check_$corner.log"
    declare "slack_$corner=$(awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h) ? s : h }')"
done

echo "violations = $((drc + antennas))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
