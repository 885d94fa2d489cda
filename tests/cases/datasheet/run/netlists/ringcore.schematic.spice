* ringcore, schematic
.subckt ringcore outp outn
.ends ringcore
