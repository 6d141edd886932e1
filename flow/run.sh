#!/usr/bin/env bash
# Runs the stock OpenROAD flow (sky130hd) on pdd_ctrl in build/flow, then reads the
# final block one corner at a time and prints its figures as "name = number":
# slack at the slow and fast corners with the 5% derate, routing DRC and antenna
# violations, and the controller's power at the typical corner, at OpenSTA's default
# activity and at the activity of the model record run on the final netlist.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
# Yosys's abc hangs where TMPDIR is long and TERM unset
export TMPDIR=/tmp

work=$root/build/flow
mkdir -p "$work"
log=$work/flow.log

# The flow's make rules skip a stage whose output is newer than its inputs, so
# every run starts from an empty work folder.
rm -rf "$work"/{logs,objects,reports,results,record}

start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" >"$log" 2>&1; then
  tail -n 40 "$log"
  echo "flow failed; whole log in build/flow/flow.log" >&2
  exit 1
fi
echo "flow wall time: $(( $(date +%s) - start )) s"

results=$work/results/sky130hd/pdd_ctrl/base
reports=$work/reports/sky130hd/pdd_ctrl/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for f in 6_final.odb 6_final.spef; do
  [ -s "$results/$f" ] || { echo "flow left no $f" >&2; exit 1; }
done

# The final block is read in one openroad session for each corner, with that corner's
# Liberty alone, the committed SDC (its 5% derate included) and the flow's own SPEF.
# The flow's power report covers its two corners only, so the typical session runs
# the same report_power on the same SPEF with the typical Liberty.
cat >"$work/read_final.tcl" <<'TCL'
read_liberty $env(FLOW_LIB)
read_db $env(FLOW_RESULTS)/6_final.odb
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_RESULTS)/6_final.spef
set corner $env(FLOW_CORNER)
if {$corner eq "typical"} {
  report_power -digits 6
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  puts [format "power_uw = %.2f" [expr {$total * 1e6}]]
  puts [format "supply_ua = %.2f" [expr {$total * 1e6 / 1.8}]]

  # the same report with the record's switching
  read_vcd -scope record_tb/pair/ctrl $env(FLOW_VCD)
  with_output_to_variable annotation { report_activity_annotation -report_unannotated }
  puts $annotation
  if {![regexp -line {^vcd\s+(\d+)$} $annotation -> annotated] || $annotated == 0
      || ![regexp -line {^unannotated\s+(\d+)$} $annotation -> left]} {
    error "no activity from the record was read"
  }
  # an antenna diode's pin has no switching of its own; any other pin left out fails
  set pins [regexp -all -inline -line {^ \S+$} $annotation]
  if {[llength $pins] != $left} { error "$left pins without activity, [llength $pins] listed" }
  foreach pin $pins {
    if {![string match */DIODE [string trim $pin]]} { error "no activity from the record on $pin" }
  }
  report_power -digits 6
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  puts [format "record_power_uw = %.2f" [expr {$total * 1e6}]]
  puts [format "record_supply_ua = %.2f" [expr {$total * 1e6 / 1.8}]]

  # cell count and area, fill and tap cells aside
  set block [ord::get_db_block]
  set count 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
    if {[string match *fill* [$master getName]] || [string match *tapvpwrvgnd* [$master getName]]} continue
    incr count
    set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
  }
  set die [$block getDieArea]
  puts [format "block: %d cells, %.1f um^2 of cells, die %.1f x %.1f um" $count $area \
    [expr {[$die dx] / 1e3}] [expr {[$die dy] / 1e3}]]
  report_cell_usage
} else {
  report_checks -path_delay max -digits 4 -format full_clock_expanded
  report_checks -path_delay min -digits 4 -format full_clock_expanded
  check_setup -verbose
  # worst_slack is in seconds; no constrained path at all reads as a failure
  foreach {kind minmax} {setup max hold min} {
    set slack [sta::worst_slack_cmd $minmax]
    if {abs($slack) > 1} { error "no $kind path at $corner" }
    puts [format "%s_%s_slack_ns = %.4f" $corner $kind [expr {$slack * 1e9}]]
  }
  if {$corner eq "slow"} {
    # routing DRC markers that the last detailed route left in the block, and antennas
    set category [[ord::get_db_block] findMarkerCategory DRC]
    if {$category eq "NULL"} { error "the block holds no DRC markers of the detailed route" }
    set drc [$category getMarkerCount]
    # the last detailed route's own report, one "violation type" a marker, must agree
    set rpt [open $env(FLOW_REPORTS)/5_route_drc.rpt]
    set listed [regexp -all -line {violation type} [read $rpt]]
    close $rpt
    if {$listed != $drc} { error "5_route_drc.rpt lists $listed violations, the block $drc" }
    set antennas [check_antennas]
    puts "routing DRC markers: $drc, antenna violations: $antennas"
    puts "violations = [expr {$drc + $antennas}]"
  }
}
TCL

# The model record's first 100 pulses (200 kHz Poisson, 1 MHz reads, no quiet spell) run
# on the final netlist in Icarus and give the typical power report its switching.
record=$work/record
python3 benches/record.py --simulator icarus --netlist "$results/6_final.v" \
    --vcd "$record/pdd_ctrl.vcd" --pulses 100 --spell-ms 0 --dir "$record" \
    >"$work/record.txt" 2>&1 \
  || { tail -n 20 "$work/record.txt"; echo "the record on the final netlist failed" >&2; exit 1; }

export FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_VCD=$record/pdd_ctrl.vcd
export FLOW_SDC=$root/flow/constraint.sdc
read_corner() {
  FLOW_CORNER=$1 FLOW_LIB=$lib/$2 openroad -no_init -no_splash -exit "$work/read_final.tcl" \
    >"$work/read_$1.log" 2>&1 \
    || { tail -n 20 "$work/read_$1.log"; echo "reading the final block at $1 failed" >&2; exit 1; }
}
read_corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib
read_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib
read_corner typical sky130_fd_sc_hd__tt_025C_1v80.lib
# the flow's own power report, at its two corners, for comparison
awk '/^Corner:/ {c = $2} /^Total/ && c {print "flow power report, " c ": " $5 " W"; c = ""}' \
  "$reports/6_finish.rpt"
{
  cat "$work"/read_{slow,fast,typical}.log | grep -E '^([a-z_]+ = |block: |routing DRC)'
  grep -E '^record_(misses|lost|pulses) = ' "$work/record.txt" | sed 's/^/netlist_/'
} >"$work/figures.txt" || true

# every figure must be there, once, as a number
status=0
for name in slow_setup_slack_ns slow_hold_slack_ns fast_setup_slack_ns fast_hold_slack_ns \
    violations power_uw supply_ua record_power_uw record_supply_ua netlist_record_misses \
    netlist_record_lost netlist_record_pulses; do
  n=$(grep -cE "^$name = -?[0-9.]+(e[-+]?[0-9]+)?$" "$work/figures.txt" || true)
  if [ "$n" != 1 ]; then echo "figure $name not read" >&2; status=1; fi
done
cat "$work/figures.txt"
exit "$status"
