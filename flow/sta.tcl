# Routed logic timing at one corner

# Load the routed database at the corner
foreach name {SUMLUX_CORNER SUMLUX_LIB SUMLUX_ODB SUMLUX_SPEF SUMLUX_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "sta: $name is not set"
    exit 1
  }
}
set corner $::env(SUMLUX_CORNER)
foreach lib $::env(SUMLUX_LIB) {
  read_liberty $lib
}
read_db $::env(SUMLUX_ODB)
read_spef $::env(SUMLUX_SPEF)
puts "sta: parasitics from $::env(SUMLUX_SPEF)"
read_sdc $::env(SUMLUX_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Read arrivals to a femtosecond, because the derates are measured from them
set_cmd_units -time ns -digits 6

# Data delay of a path, from its startpoint to its endpoint
proc data_delay {path_end} {
  set points [get_property $path_end points]
  set first [get_property [lindex $points 0] arrival]
  set last [get_property [lindex $points end] arrival]
  return [expr {$last - $first}]
}

# Derates measured on a long path, late and early
# The path with the longest data delay among each group's worst is timed
# again with no derate. Path ends go stale at the next search, so each is
# read before the next one is found.
proc path_between {start end delay_type} {
  return [data_delay [lindex [find_timing_paths -from $start -to $end -path_delay $delay_type] 0]]
}

proc measured_derates {} {
  set longest 0.0
  foreach path_end [find_timing_paths -path_delay max -group_path_count 1] {
    set delay [data_delay $path_end]
    if {$delay > $longest} {
      set longest $delay
      set start [get_property $path_end startpoint]
      set end [get_property $path_end endpoint]
    }
  }
  if {$longest <= 0.0} {
    error "no path with a data delay"
  }
  set late [path_between $start $end max]
  set early [path_between $start $end min]
  unset_timing_derate
  set late_plain [path_between $start $end max]
  set early_plain [path_between $start $end min]
  source $::env(SUMLUX_SDC)
  set_propagated_clock [all_clocks]
  puts "sta: derates measured from [get_full_name $start] to [get_full_name $end]"
  return [list [expr {$late / $late_plain}] [expr {$early / $early_plain}]]
}

# Report the worst paths
puts "sta: checks at $corner"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count signal nets that have pins to join and no wire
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

# Print the corner's figures
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
set derates [measured_derates]
puts "== sta $corner =="
puts [format "period_ns = %.4f" [get_property [get_clocks ck100] period]]
puts [format "period_ck200_ns = %.4f" [get_property [get_clocks ck200] period]]
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
puts [format "derate_late = %.6f" [lindex $derates 0]]
puts [format "derate_early = %.6f" [lindex $derates 1]]
puts "unrouted_nets = $unrouted"
puts "== end sta =="
