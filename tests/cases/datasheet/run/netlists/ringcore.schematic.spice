* Planted case: the ring core netlist of a run on the schematic, for the datasheet test
.subckt ringcore outp outn
.ends ringcore
