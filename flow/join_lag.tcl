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

# Take each copy's arrivals from the j3 edge that moves its counter, and the
# arrival of that same edge of j[3] at its Johnson synchroniser, because j[3]
# alone chooses the copy
set half_period [expr {[get_property [get_clocks j3] period] / 2.0}]
set johnson_pin [get_pins {johnson_sync_flops.meta[3]*/D}]
set copies [list \
  [list [get_pins {rise_sync.meta*/D}] 0.0 rise] \
  [list [get_pins {fall_sync.meta*/D}] $half_period fall]]
if {[llength $johnson_pin] != 1 || [llength [lindex $copies 0 0]] != 6 || [llength [lindex $copies 1 0]] != 6} {
  error "expected 12 count synchroniser inputs and the one of j\[3\]"
}

# Bound the lag with late counts against an early j[3] and the reverse
set longest -1e9
set shortest 1e9
foreach copy $copies {
  lassign $copy pins offset edge
  set johnson_late [expr {[get_property $johnson_pin arrival_max_$edge] - $offset}]
  set johnson_early [expr {[get_property $johnson_pin arrival_min_$edge] - $offset}]
  foreach pin $pins {
    set longest [expr {max($longest, [arrival $pin max] - $offset - $johnson_early)}]
    set shortest [expr {min($shortest, [arrival $pin min] - $offset - $johnson_late)}]
  }
}

set report [open $::env(REPORTS_DIR)/6_join_lag_$::env(CORNER).rpt w]
puts $report [format "longest %.4f" $longest]
puts $report [format "shortest %.4f" $shortest]
close $report
