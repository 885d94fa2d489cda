* VALTIC analog top
* Included by decks, not listed as a cell: it only wires the blocks.

.subckt valtic_analog band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0
+ mode en clk_en rst_n clk_out j3 j2 j1 j0 sense_arm sense_rise vdd vss

* Bias chain
xcgm en vcg vdd vss bias_cgm
xadp en vad vdd vss bias_adp
xsel mode vcg vad vband vfine vdd vss bias_sel

* Ring core
xring outp outn band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0
+ vband vfine en vdd vss ringcore

* Clock path
xbuf outp outn en gate clk_out clk_div vdd vss outbuf
xdiv clk_div rst_n j3 j2 j1 j0 vdd vss div8

* Supply sense
xsense en sense_arm clk_en sense_rise gate vdd vss vsense

* Routing between blocks
cw_vcg vcg vss 10f       $ wire estimate, 100 um bias route
cw_vad vad vss 10f       $ wire estimate, 100 um bias route
cw_vband vband vss 15f   $ wire estimate, 150 um bias route into the ring
cw_vfine vfine vss 15f   $ wire estimate, 150 um bias route into the ring
cw_outp outp vss 3f      $ wire estimate, ring to buffer
cw_outn outn vss 3f      $ wire estimate, ring to buffer
cw_div clk_div vss 5f    $ wire estimate, buffer to divider
cw_gate gate vss 3f     $ wire estimate, sense to buffer

.ends valtic_analog
