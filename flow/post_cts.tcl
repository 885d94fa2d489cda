# Repair after the clock tree

# Re-read the constraints so that the port budgets count from the built tree
set ::clock_tree_built 1
source $::env(CONSTRAINT_SDC)

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired placement
detailed_placement
check_placement -verbose

# Rename the tree's buffers and nets
# The tree names them after the net j[3], and read_spef finds no name with brackets that is not a bus bit,
# so the final timing and power would miss their parasitics. A name taken from an escaped RTL name
# keeps its escapes, which must go with the brackets, since SPEF can't read an escaped underscore.
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
  set name [$object getName]
  if {[regexp {^clk(buf|net)_.*\[} $name]} {
    $object rename [string map {"\\[" _ "\\]" _ [ _ ] _} $name]
  }
}
