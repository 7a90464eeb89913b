# TIMING OR POWER OF THE ROUTED CONTROLLER, ONE CORNER A SESSION
set corner  $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)
set derate  $::env(FLOW_DERATE_PCT)

foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_db $::env(FLOW_DB)
read_sdc $::env(FLOW_SDC)

# The in-lock rate of fb is the reference rate, so power replaces its fastest clock.
if { $::env(FLOW_MODE) == "power" } {
  create_clock -name fb -period [expr {[get_property [get_clocks clk] period]}] [get_ports fb]
}
set_propagated_clock [all_clocks]
if { $::env(FLOW_SPEF) ne "" } {
  read_spef $::env(FLOW_SPEF)
}

# ON-CHIP VARIATION
set_timing_derate -early [expr {1.0 - $derate / 100.0}]
set_timing_derate -late [expr {1.0 + $derate / 100.0}]
write_sdc $reports/${corner}_applied.sdc

if { $::env(FLOW_MODE) == "power" } {
  set_power_activity -input -activity $::env(FLOW_ACTIVITY)
  report_power > $reports/${corner}_power.rpt
  exit
}

# SLACK
set slack [open $reports/${corner}_slack.rpt w]
puts $slack "time_unit_s [sta::unit_scale time]"
close $slack
report_worst_slack -max -digits 3 >> $reports/${corner}_slack.rpt
report_worst_slack -min -digits 3 >> $reports/${corner}_slack.rpt
report_checks -path_delay max -digits 3 > $reports/${corner}_setup_path.rpt
report_checks -path_delay min -digits 3 > $reports/${corner}_hold_path.rpt

# ELECTRICAL RULES
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/${corner}_violators.rpt
set checks [open $reports/${corner}_checks.rpt w]
puts $checks "max_slew_violations [sta::max_slew_violation_count]"
puts $checks "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $checks "max_fanout_violations [sta::max_fanout_violation_count]"
close $checks

# LAYOUT, ONCE
if { $corner == "slow" } {
  check_antennas -report_file $reports/antenna_detail.rpt
  set antenna [open $reports/antenna.rpt w]
  puts $antenna "antenna_net_violations [ant::antenna_violation_count]"
  close $antenna

  set block [ord::get_db_block]
  set micron [expr {double([$block getDbUnitsPerMicron])}]
  set die [$block getDieArea]
  set core [$block getCoreArea]
  set cells 0
  set physical 0
  foreach instance [$block getInsts] {
    if { [[$instance getMaster] isCore] && ![[$instance getMaster] isFiller]
         && [[$instance getMaster] getType] ne "CORE_WELLTAP" } {
      incr cells
    } else {
      incr physical
    }
  }
  set area [open $reports/area.rpt w]
  puts $area "die_area_um2 [expr {[$die dx] * [$die dy] / $micron / $micron}]"
  puts $area "core_area_um2 [expr {[$core dx] * [$core dy] / $micron / $micron}]"
  puts $area "standard_cells $cells"
  puts $area "physical_cells $physical"
  close $area
}
exit
