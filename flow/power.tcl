# Power of the routed logic at the typical corner

# Load the routed design with the typical library, or the synthesised netlist
# alone when NETLIST names one (flow/budget.sh)
read_liberty $::env(TYPICAL_LIB)
if {[info exists ::env(NETLIST)]} {
  read_lef $::env(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
  read_lef $::env(PLATFORM_DIR)/lef/sky130_fd_sc_hd_merged.lef
  read_verilog $::env(NETLIST)
  link_design valtic_ctrl
  set ::clock_tree_built 1
  source $::env(CONSTRAINT_SDC)
} else {
  read_db $::env(RESULTS_DIR)/6_final.odb
  set ::clock_tree_built 1
  source $::env(CONSTRAINT_SDC)
  read_spef $::env(RESULTS_DIR)/6_final.spef
}

# Run j[3] at its lock rate for N = 32 (800 MHz / 8)
set lock_period 10.0
create_clock -name j3 -period $lock_period [get_ports {j[3]}]
set_propagated_clock [all_clocks]

# Set the activity of lock
# The register port and the reset are held, no write comes and the supply sense reports no rise.
# The other Johnson bits are square waves like j[3]. The write enable, the reset and the sense need
# their levels too, because OpenSTA takes an input without one as high half the time.
set_power_activity -input_ports [get_ports {reg_addr[*] reg_wdata[*] reg_we sense_rise}] -density 0.0 -duty 0.0
set_power_activity -input_ports [get_ports rst_n] -density 0.0 -duty 1.0
set_power_activity -input_ports [get_ports {j[0] j[1] j[2]}] -density [expr {2.0 / $lock_period}] -duty 0.5

# Hold the tie cells at their levels. OpenSTA seeds every pin without an input, a tie cell's
# output among them, with the default input activity.
foreach tie [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__conb_1" *] {
  set_power_activity -pins [get_pins [get_full_name $tie]/HI] -density 0.0 -duty 1.0
  set_power_activity -pins [get_pins [get_full_name $tie]/LO] -density 0.0 -duty 0.0
}

# Give every register the activity that it had in a simulation of lock (tests/rtl/activity_tb.sv,
# written by make rtl), found by its RTL name or else by the name of its output net. OpenSTA
# carries these and both clocks through the gates and clock gates to every other net.
source $::env(ACTIVITY)
foreach entry $lock_activity {
  set simulated([lindex $entry 0]) [lrange $entry 1 2]
}
set annotated 0
set registers_found 0
foreach instance [get_cells *] {
  if {![regexp {__(e?s?df)} [get_property $instance ref_name]]} {
    continue
  }
  incr registers_found
  set key [regsub {\$_.*$} [get_full_name $instance] ""]
  if {![info exists simulated($key)]} {
    set key [get_full_name [get_nets -of_objects [lindex [get_pins -of_objects $instance -filter "direction == output"] 0]]]
  }
  if {![info exists simulated($key)]} {
    continue
  }
  lassign $simulated($key) density duty
  foreach pin [get_pins -of_objects $instance -filter "direction == output"] {
    if {[regexp {/Q_N$} [get_full_name $pin]]} {
      set_power_activity -pins $pin -density $density -duty [expr {1.0 - $duty}]
    } else {
      set_power_activity -pins $pin -density $density -duty $duty
    }
  }
  incr annotated
}
puts "simulated activity on $annotated of $registers_found registers"
if {$annotated < 0.95 * $registers_found} {
  error "simulated activity found for only $annotated of $registers_found registers"
}

# Report
report_power > $::env(REPORTS_DIR)/6_power_typical.rpt

# Group the registers and clock gates by the name of their block. The first
# pattern that matches a name wins.
set groups {
  {"CODE words"                 {^registers\.code_(slot|gate|word)}}
  {"LEVEL words"                {^registers\.level_(word|gate|ratio)}}
  {"GAIN words"                 {^registers\.(acquire_shift|middle_shift|track_shift|threshold|gain_gate)}}
  {"register block"             {^registers\.}}
  {"detector and counters"      {^(rise_counter|fall_counter|rise_sync|fall_sync|johnson_sync_flops|reset_(ref|rise|fall)_sync|detector)\.|^code_fault_seen}}
  {"integrator and gains"       {^(integrator|schedule)\.}}
  {"error windows"              {^(lock_test|gate_enable)\.|^lock_holding}}
  {"search, check and store"    {^control\.(search_bit|timer|window_sum|check_top|search_gate)|^store_mean\.}}
  {"sequencer"                  {^control\.}}
  {"droop hold and supply watch" {^(hold_droop|watch)\.}}
}
set register_pattern {__(e?s?df|s?dl(x|r|clkp))}
set tree_pattern {^clk(buf|load|net)_|^clkload}

proc instance_total {instance} {
  return [lindex [sta::instance_power $instance [sta::cmd_scene]] 3]
}

proc name_group {name} {
  foreach group $::groups {
    if {[regexp [lindex $group 1] $name]} {
      return [lindex $group 0]
    }
  }
  return ""
}

# Sort every register and gate into its group. Synthesis leaves a few
# registers without their RTL name, and those go by the name of their output
# net, or else join the group of a register that their output reaches.
foreach group $groups {
  set registers([lindex $group 0]) {}
}
foreach instance [get_cells *] {
  if {![regexp $register_pattern [get_property $instance ref_name]]} {
    continue
  }
  set name [get_full_name $instance]
  set title [name_group $name]
  if {$title eq ""} {
    set title [name_group [get_full_name [get_nets -of_objects [lindex [get_pins -of_objects $instance -filter "direction == output"] 0]]]]
  }
  if {$title eq ""} {
    foreach load [get_fanout -from [get_pins -of_objects $instance -filter "direction == output"] -flat -only_cells -endpoints_only] {
      set title [name_group [get_full_name $load]]
      if {$title ne ""} {
        break
      }
    }
  }
  if {$title eq ""} {
    error "register $name is in no group"
  }
  lappend registers($title) $instance
  set register_group($name) $title
}

# Give each gate to the groups whose register inputs it reaches, shared
# equally where it reaches several, and the read port's gates to the register
# block
foreach group $groups {
  set title [lindex $group 0]
  if {[llength $registers($title)] == 0} {
    continue
  }
  set sinks {}
  foreach pin [get_pins -of_objects $registers($title) -filter "direction == input"] {
    if {![regexp {/CLK(_N)?$} [get_full_name $pin]]} {
      lappend sinks $pin
    }
  }
  foreach instance [get_fanin -to $sinks -flat -only_cells] {
    set name [get_full_name $instance]
    if {$name ne "" && ![regexp $register_pattern [get_property $instance ref_name]]} {
      lappend owners($name) $title
    }
  }
}
foreach instance [get_fanin -to [get_ports -filter "direction == output" *] -flat -only_cells] {
  set name [get_full_name $instance]
  if {$name ne "" && ![info exists owners($name)] && ![regexp $register_pattern [get_property $instance ref_name]]} {
    set owners($name) [list "register block"]
  }
}

# Add up the power of each group
foreach group $groups {
  set power([lindex $group 0]) 0.0
  set count([lindex $group 0]) 0
}
set power(clock\ tree) 0.0
set power(other) 0.0
set total 0.0
foreach instance [get_cells *] {
  set name [get_full_name $instance]
  set value [instance_total $instance]
  set total [expr {$total + $value}]
  if {[info exists register_group($name)]} {
    set title $register_group($name)
    set power($title) [expr {$power($title) + $value}]
    incr count($title)
  } elseif {[regexp $tree_pattern $name]} {
    set power(clock\ tree) [expr {$power(clock\ tree) + $value}]
  } elseif {[info exists owners($name)]} {
    set share [expr {$value / [llength $owners($name)]}]
    foreach title $owners($name) {
      set power($title) [expr {$power($title) + $share}]
    }
  } else {
    set power(other) [expr {$power(other) + $value}]
  }
}

# Write the budget
set report [open $::env(REPORTS_DIR)/6_power_groups.rpt w]
puts $report [format "%-30s %9s %10s" "Group" "Cells" "Power (mW)"]
foreach group $groups {
  set title [lindex $group 0]
  puts $report [format "%-30s %9d %10.4f" $title $count($title) [expr {$power($title) * 1e3}]]
}
puts $report [format "%-30s %9s %10.4f" "clock tree" "" [expr {$power(clock\ tree) * 1e3}]]
puts $report [format "%-30s %9s %10.4f" "other" "" [expr {$power(other) * 1e3}]]
puts $report [format "%-30s %9s %10.4f" "Total" "" [expr {$total * 1e3}]]
close $report
