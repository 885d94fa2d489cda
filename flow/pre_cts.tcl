# Clock tree setup

# Pad the tie cells as before every legalisation
source [file join [file dirname [info script]] padding.tcl]

# Leave the gated clocks without a tree of their own
# Each kit clock gate drives the registers of one word, window entry or counter, at most 32 and
# placed together. A tree for each gated clock cost three buffers and a dummy load a gate
# (177 buffers for 59 gates) and began detailed routing with 2957 violations.
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
if {[llength $gates] == 0} {
  error "no clock gate found"
}
set_cts_config -skip_nets [get_nets -of_objects [get_pins -of_objects $gates -filter "direction == output"]]
puts "left [llength $gates] gated clocks without a tree"
