#!/usr/bin/env bash
# peltick_ctrl through the stock OpenROAD flow on sky130hd, with its routed slack and violations
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-${1:-$root/build/flow}}

fail() {
    echo "peltick_ctrl.sh: $*" >&2
    exit 1
}

for tool in make openroad yosys timeout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the flow's Makefile"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || fail "PDK_ROOT does not hold sky130A"

run=$(realpath -m "$run")
case "$run/" in
    "$(realpath -m "$FLOW_HOME")"/*|"$root/"|"$root/rtl/"*|"$root/flow/"*) fail "the run folder $run lies in the flow or the sources" ;;
esac
mkdir -p "$run"
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# Timing corners
# The macro runs from 1.7 to 1.9 V and -40 to 125 C. ss_n40C_1v60 is the slowest file at
# or below that supply (cold is slower than hot there), and ff_n40C_1v95 gave less hold
# slack than ff_100C_1v95 because its registers have the shorter clock-to-Q.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast_lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
for file in "$slow_lib" "$fast_lib"; do
    [[ -f "$file" ]] || fail "no Liberty file $file"
done

# Flow hooks
# The clock tree is repaired after the SDC is read again with propagated clocks. conb_1
# gets a site of padding each side before every legalisation, because beside some cells
# it breaks the npc.2 rule in the GDS.
cat > "$run/padding.tcl" <<'TCL'
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
TCL

cat > "$run/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(PELTICK_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(PELTICK_PADDING)
detailed_placement
check_placement -verbose
TCL

# Flow
export PELTICK_ROOT=$root
export PELTICK_SDC=$root/flow/peltick_ctrl.sdc
export PELTICK_PADDING=$run/padding.tcl
export PRE_DETAIL_PLACE_TCL=$run/padding.tcl
export PRE_CTS_TCL=$run/padding.tcl
export PRE_GLOBAL_ROUTE_TCL=$run/padding.tcl
export POST_CTS_TCL=$run/post_cts.tcl
export TMPDIR=/tmp

status=0
(
    cd "$run"
    timeout 1200 make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run" \
        SLOW_LIB_FILES="$slow_lib" \
        FAST_LIB_FILES="$fast_lib" \
        NUM_CORES=2 \
        finish
) > "$run/flow.log" 2>&1 || status=$?
if [[ $status -ne 0 ]]; then
    tail -n 30 "$run/flow.log" >&2
    [[ $status -eq 124 ]] && fail "the flow timed out"
    fail "the flow failed (exit $status), see $run/flow.log"
fi

# Sign-off timing
# Each corner is timed in its own session with only its own Liberty loaded.
results=$run/results/sky130hd/peltick_ctrl/base
logs=$run/logs/sky130hd/peltick_ctrl/base
reports=$run/reports/sky130hd/peltick_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [[ -s "$file" ]] || fail "the flow left no $file"
done
[[ -f "$reports/5_route_drc.rpt" ]] || fail "the flow left no $reports/5_route_drc.rpt"

cat > "$run/sta.tcl" <<'TCL'
read_liberty $::env(PELTICK_LIB)
read_db $::env(PELTICK_RESULTS)/6_final.odb
read_spef $::env(PELTICK_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(PELTICK_SDC)
check_setup -verbose
report_checks -path_delay min_max -group_path_count 3 -digits 4
puts "sta setup [sta::worst_slack -max]"
puts "sta hold [sta::worst_slack -min]"
puts "sta antennas [check_antennas]"
TCL

setup=""
hold=""
antennas=0
for corner in "slow:$slow_lib" "fast:$fast_lib"; do
    name=${corner%%:*}
    log=$run/sta_$name.log
    PELTICK_LIB=${corner#*:} PELTICK_RESULTS=$results \
        timeout 300 openroad -exit -no_init "$run/sta.tcl" > "$log" 2>&1 \
        || fail "timing at the $name corner failed, see $log"

    corner_setup=$(awk '$1 == "sta" && $2 == "setup" { print $3 }' "$log")
    corner_hold=$(awk '$1 == "sta" && $2 == "hold" { print $3 }' "$log")
    corner_antennas=$(awk '$1 == "sta" && $2 == "antennas" { print $3 }' "$log")
    for value in "$corner_setup" "$corner_hold"; do
        [[ "$value" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no slack read at the $name corner (got '$value'), see $log"
        awk -v v="$value" 'BEGIN { exit !(v > -1e4 && v < 1e4) }' \
            || fail "slack $value at the $name corner means no path was timed, see $log"
    done
    [[ "$corner_antennas" =~ ^[0-9]+$ ]] || fail "no antenna count read at the $name corner, see $log"
    echo "$name: setup $corner_setup ns, hold $corner_hold ns" >&2

    setup=$(awk -v a="$setup" -v b="$corner_setup" 'BEGIN { print (a == "" || b + 0 < a + 0) ? b : a }')
    hold=$(awk -v a="$hold" -v b="$corner_hold" 'BEGIN { print (a == "" || b + 0 < a + 0) ? b : a }')
    if (( corner_antennas > antennas )); then
        antennas=$corner_antennas
    fi
done

# Routing violations
# The last iteration's count in the metrics must agree with the report it wrote.
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json" 2> /dev/null) || fail "no DRC count in $logs/5_2_route.json"
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[[ "$drc" -eq "$listed" ]] || fail "the router counted $drc violations but listed $listed"

printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
printf 'route_violations = %d\n' "$((drc + antennas))"
