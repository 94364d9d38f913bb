set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set report $::env(FLOW_REPORT)

read_db $results/5_route.odb

# One Liberty view a session, because a generated clock's latency mixes corners when several are
# loaded together.
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $report.spef
read_spef $report.spef

# CONSTRAINTS
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts $problems
  error "check_setup found unconstrained or badly clocked paths"
}

# SIZE
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE_SPACER"} {
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  }
}
puts "corner $corner cells [format %d $cells]"
puts "corner $corner cell_area_um2 [format %.1f $area]"

if {[info exists ::env(FLOW_NETLIST)]} {
  write_verilog -remove_cells {sg13g2_fill_1 sg13g2_fill_2} $::env(FLOW_NETLIST)
}

# TIMING
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $report.setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 > $report.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical.rpt
puts "corner $corner setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner $corner hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "corner $corner electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

# POWER
# Activity from the gate-level cold start, every pin annotated from the VCD.
if {[info exists ::env(FLOW_VCD)]} {
  read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
  sta::redirect_string_begin
  report_activity_annotation
  set annotation [sta::redirect_string_end]
  if {![regexp {vcd\s+([0-9]+)} $annotation -> annotated] || $annotated == 0
      || ![regexp {unannotated\s+([0-9]+)} $annotation -> missed] || $missed > 0} {
    error "the VCD does not annotate every pin:\n$annotation"
  }
  report_power -digits 4 > $report.power.rpt
  puts "corner $corner power_w [format %.6e [lindex [sta::design_power [sta::cmd_scene]] 3]]"
}
