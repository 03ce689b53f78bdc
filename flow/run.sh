#!/usr/bin/env bash
# Sequencer through the stock ORFS flow on ihp-sg13g2, then our own slow and fast timing of the routed design
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set"
root=$(pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

[[ -d $platform ]] || fail "no ihp-sg13g2 platform under $FLOW_HOME"
command -v openroad >/dev/null || fail "openroad not found"

# fresh run folder
rm -rf "$work"
mkdir -p "$work"

# flow hooks
cat >"$work/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

cat >"$work/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# Fillers go in before detailed routing, so that the router sees them and its DRC count covers them
cat >"$work/fill.tcl" <<'EOF'
filler_placement $::env(FILL_CELLS)
check_placement
EOF

# flow
/usr/bin/time -o "$work/time.txt" -f "%U %S %e" \
  make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PRE_DETAIL_ROUTE_TCL="$work/fill.tcl" \
    finish >"$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  fail "ORFS failed, see $work/flow.log"
}
read -r user system wall <"$work/time.txt"
echo "flow: CPU $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }') s, wall $wall s" >&2

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "missing $results/$file"
done

# detailed-route DRC, from the router's last report
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "missing $drc_report"
drc=$(grep -c '^ *violation type' "$drc_report" || true)
drc_logged=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$') ||
  fail "no violation count in the detailed-route log"
[[ $drc == "$drc_logged" ]] || fail "DRC report has $drc violations, router log $drc_logged"

# timing of the routed design, one corner a session
cat >"$work/time_corner.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] ne "CORE_SPACER"} {
    incr cells
  }
}

# unrouted: signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}

set antennas [check_antennas]
puts "result setup [sta::worst_slack -max] hold [sta::worst_slack -min] antennas $antennas unrouted $unrouted cells $cells"
EOF

declare -A setup hold
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/timing_$corner.log
  CORNER_LIB=$lib RESULTS=$results SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$work/time_corner.tcl" >"$log" 2>&1 ||
    fail "timing at $corner failed, see $log"
  ! grep -q '^\[ERROR' "$log" || fail "errors in $log"
  ! grep -Eq '^Warning: There (is|are) ' "$log" || fail "check_setup found unconstrained or unclocked pins, see $log"
  read -r _ _ setup[$corner] _ hold[$corner] _ antennas _ unrouted _ cells < <(grep '^result setup' "$log") ||
    fail "no result line in $log"
  echo "flow: $corner corner, setup ${setup[$corner]} ns, hold ${hold[$corner]} ns" >&2
done

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
for value in "${setup[@]}" "${hold[@]}"; do
  [[ $value =~ $number ]] || fail "slack '$value' is not a number"
  awk -v v="$value" 'BEGIN { exit !(v > -1e6 && v < 1e6) }' || fail "slack '$value' means no path was timed"
done
[[ $antennas =~ ^[0-9]+$ && $unrouted =~ ^[0-9]+$ && $cells =~ ^[0-9]+$ ]] ||
  fail "antenna, unrouted or cell count not read"
echo "flow: $cells cells without fillers, $drc DRC, $antennas antenna and $unrouted unrouted" >&2

echo "violations = $((drc + antennas + unrouted))"
awk -v a="${setup[slow]}" -v b="${setup[fast]}" 'BEGIN { printf "setup_slack_ns = %.4f\n", (a < b ? a : b) }'
awk -v a="${hold[slow]}" -v b="${hold[fast]}" 'BEGIN { printf "hold_slack_ns = %.4f\n", (a < b ? a : b) }'
