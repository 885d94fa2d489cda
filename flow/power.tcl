# Power of the routed logic at the typical corner

# Load the routed design with the typical library
read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(CONSTRAINT_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Run j[3] at its lock rate for N = 32 (800 MHz / 8)
set lock_period 10.0
create_clock -name j3 -period $lock_period [get_ports {j[3]}]
set_propagated_clock [all_clocks]

# Set the activity of lock
# The register port and the reset are held, and the other Johnson bits are square waves like j[3].
# OpenSTA carries these and both clocks through the registers and gates to every other net.
set_power_activity -input_ports [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}] -density 0.0
set_power_activity -input_ports [get_ports {j[0] j[1] j[2]}] -density [expr {2.0 / $lock_period}] -duty 0.5

# Report
report_power > $::env(REPORTS_DIR)/6_power_typical.rpt
