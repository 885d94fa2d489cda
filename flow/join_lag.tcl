# Lag of the Gray counts behind the Johnson bits at the synchronisers

# Load the routed design at one corner
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(CONSTRAINT_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
sta::find_timing_cmd 1

proc arrival {pin bound} {
  set values {}
  foreach edge {rise fall} {
    set value [get_property $pin arrival_${bound}_${edge}]
    if {[string is double -strict $value]} {
      lappend values $value
    }
  }
  if {[llength $values] == 0} {
    error "no $bound arrival at [get_full_name $pin]"
  }
  if {$bound eq "max"} {
    return [tcl::mathfunc::max {*}$values]
  }
  return [tcl::mathfunc::min {*}$values]
}

# Take the count arrivals from the j3 edge that moves each counter, and the
# Johnson arrivals from the j3 rising edge that their input delay counts from
set half_period [expr {[get_property [get_clocks j3] period] / 2.0}]
set count_pins {}
foreach pin [get_pins {rise_sync.meta*/D}] {
  lappend count_pins [list $pin 0.0]
}
foreach pin [get_pins {fall_sync.meta*/D}] {
  lappend count_pins [list $pin $half_period]
}
set johnson_pins [get_pins {johnson_sync_flops.meta[0]*/D johnson_sync_flops.meta[1]*/D johnson_sync_flops.meta[2]*/D}]
if {[llength $count_pins] != 12 || [llength $johnson_pins] != 3} {
  error "expected 12 count and 3 Johnson synchroniser inputs, found [llength $count_pins] and [llength $johnson_pins]"
}

# Bound the lag with late counts against early Johnson bits and the reverse
set count_latest 0.0
set count_earliest 1e9
foreach entry $count_pins {
  lassign $entry pin offset
  set count_latest [expr {max($count_latest, [arrival $pin max] - $offset)}]
  set count_earliest [expr {min($count_earliest, [arrival $pin min] - $offset)}]
}
set johnson_latest 0.0
set johnson_earliest 1e9
foreach pin $johnson_pins {
  set johnson_latest [expr {max($johnson_latest, [arrival $pin max])}]
  set johnson_earliest [expr {min($johnson_earliest, [arrival $pin min])}]
}

set report [open $::env(REPORTS_DIR)/6_join_lag_$::env(CORNER).rpt w]
puts $report [format "longest %.4f" [expr {$count_latest - $johnson_earliest}]]
puts $report [format "shortest %.4f" [expr {$count_earliest - $johnson_latest}]]
close $report
