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
[ -s "$reports/6_finish.rpt" ] || fail "missing $reports/6_finish.rpt"

# SIGNOFF TIMING, DESIGN RULES, ANTENNAS AND POWER
# The final database is timed with one Liberty corner loaded at a time. Power is taken at the typical
# library, at the 20 ns clock of the SDC and again at the nominal 100 ns. Leakage is taken at the hot fast
# and the typical library, because a flop at the -40 C timing corners leaks thousands of times less.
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
if { [string match "leakage*" $::env(CHECK)] } {
    report_power
    exit
}
if { $::env(CHECK) == "power" } {
    report_power
    create_clock -name clk -period 100.0 [get_ports clk]
    set_propagated_clock [all_clocks]
    report_power
    exit
}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
foreach check {max min} {
    set slack [sta::worst_slack -$check]
    if { abs($slack) > 1e6 } { error "no constrained path ($check)" }
    puts "worst_$check = [format %.4f $slack]"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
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
typical=$(dirname "$lib")/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -f "$typical" ] || fail "no typical Liberty file beside $lib"
check power "$typical"
hot=$(dirname "$lib")/sky130_fd_sc_hd__ff_100C_1v95.lib
[ -f "$hot" ] || fail "no ff_100C_1v95 Liberty file beside $lib"
check leakage_ff "$hot"
check leakage_tt "$typical"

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

# Slew, capacitance and fanout after routing, the most that either corner or the flow's own final
# report counts, since all three see the same nets
report_count() {
    local count
    count=$(sed -n "s/^max $1 violation count \([0-9]*\)$/\1/p" "$reports/6_finish.rpt")
    [ "$(printf '%s\n' "$count" | grep -c '^[0-9]\+$')" = 1 ] || fail "no single max $1 violation count in $reports/6_finish.rpt"
    echo "$count"
}
rules=0
for kind in slew:slew capacitance:cap fanout:fanout; do
    worst=$(report_count "${kind#*:}")
    for corner in slow fast; do
        count=$(figure "$corner" "max_${kind%:*}_violations")
        [ -n "$count" ] || fail "no max ${kind%:*} count in $run/check_$corner.log"
        if [ "$count" -gt "$worst" ]; then worst=$count; fi
    done
    rules=$((rules + worst))
done

# Total power of the typical library from each report_power table, first at 20 ns and then at 100 ns
power=$(awk '$1 == "Total" && NF >= 5 && $5 ~ /^[0-9.]+e[-+][0-9]+$/ { printf "%.1f\n", $5 * 1e6 }' "$run/check_power.log")
[ "$(printf '%s\n' "$power" | grep -c .)" = 2 ] || fail "no two report_power totals in $run/check_power.log"

# Leakage of the whole block from the Total row of each report_power, in nW and as supply current in nA
leakage() {
    local value
    value=$(awk '$1 == "Total" && NF >= 5 && $4 ~ /^[0-9.]+e[-+][0-9]+$/ { printf "%.4g\n", $4 * 1e9 }' "$run/check_$1.log")
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single report_power total in $run/check_$1.log"
    echo "$value"
}
leakage_ff=$(leakage leakage_ff)
leakage_tt=$(leakage leakage_tt)

echo "violations = $((drc + antennas + rules))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "power_50mhz_uw = $(echo "$power" | sed -n 1p)"
echo "power_10mhz_uw = $(echo "$power" | sed -n 2p)"
echo "seq_leakage_ff_nw = $leakage_ff"
echo "seq_leakage_tt_nw = $leakage_tt"
echo "seq_leakage_ff_na = $(awk -v p="$leakage_ff" 'BEGIN { printf "%.4g", p / 1.95 }')"
echo "seq_leakage_tt_na = $(awk -v p="$leakage_tt" 'BEGIN { printf "%.4g", p / 1.80 }')"
