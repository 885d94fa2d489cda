# VALTIC loop controller constraints

current_design valtic_ctrl

# Clocks
set ref_period 40.0
set j3_period  4.545

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# Time j[3] at 220 MHz, which the band search reaches, not at the 100 MHz of lock at N = 32.
create_clock -name j3 -period $j3_period [get_ports {j[3]}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port and codes, from the mean clk_ref arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]

set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set register_outputs [get_ports {reg_rdata[*]}]
set code_outputs [get_ports {band[*] fine[*] mode en clk_en lock lol cal_fail sense_arm}]

set_input_delay {*}$outside -max 20.0 $register_inputs
set_input_delay {*}$outside -min 1.0 $register_inputs
set_output_delay {*}$outside -max 10.0 $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs
set_output_delay {*}$outside -max 10.0 $code_outputs
set_output_delay {*}$outside -min 0.0 $code_outputs

# Johnson bits and reset
# The Johnson bits leave the divider with j[3], and rst_n is asynchronous. Both reach synchronisers only.
set_input_delay -clock j3 0.0 [get_ports {j[0] j[1] j[2]}]
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]

# Crossings into clk_ref
set sync_inputs [get_pins {rise_sync.meta*/D fall_sync.meta*/D johnson_sync_flops.meta*/D}]
if {[llength $sync_inputs] != 16} {
  error "expected the 16 first-stage synchroniser inputs, found [llength $sync_inputs]"
}

# Bound the crossings instead of cutting them, so that the bits of a Gray count reach a sample within one count of each other.
set_max_delay -ignore_clock_latency $j3_period -from [get_clocks j3] -to $sync_inputs
set_false_path -hold -from [get_clocks j3] -to $sync_inputs

# Supply sense
# rise comes from the sense's latch whenever the supply crosses, and reaches a synchroniser only.
set_input_delay -clock clk_ref 0.0 [get_ports sense_rise]
set_max_delay -ignore_clock_latency $ref_period -from [get_ports sense_rise]
set_false_path -hold -from [get_ports sense_rise]

# Bound the reset release, which every domain synchronises
set_max_delay -ignore_clock_latency $j3_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
