* Ring core with band and fine current sources

.subckt ringcore outp outn band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0 vband vfine en vdd vss

* three-stage ring
* Every link is crossed, and skp/skn come from the stage two back (the next
* stage in a ring of three): its outp to skp, its outn to skn.
x1 outn outp r2p r2n r1p r1n itune vdd vss dd_cell
x2 r1n r1p outp outn r2p r2n itune vdd vss dd_cell
x3 r2n r2p r1p r1n outp outn itune vdd vss dd_cell

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum area
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum area

* base source, on while en is high
* The base, the band 0 source and the replica base are built of 2.2 um
* fingers at L=1, which carry about the current of the 0.65 um fingers at L=0.5 that
* the other band and replica sources are built of. Each kind of finger feeds
* both the core and the replica, so the replica carries a fixed share of the
* band current at every corner. The long fingers set the band 0 step and the
* band 0 fine span, whose ratio sets the least band overlap. Their mismatch
* moves that overlap by 1.7 points (one sigma), against 4.0 with short fingers
* (benches/sources_mismatch.py, 100 fixed seeds at tt).
xbase basesrc vband vdd vdd sky130_fd_pr__pfet_01v8 w=35.2 l=1 nf=16 ad=5.104 as=5.742 pd=39.84 ps=44.82 $ 16 fingers, 3.2 band units, sets band 0 fine 0 and the band 0 step
xbasesw itune enb basesrc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 30 mV drop

* band sources
* Each switch is a low-threshold PMOS driven by nand(bit, en), so a set code
* bit can't pass current while en is low. Switches are sized for about 40 mV
* drop because the sources have only about 0.45 V left at the top code at 1.71 V.
xbsrc0 bsrc0 vband vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 nf=5 ad=1.914 as=1.914 pd=14.94 ps=14.94 $ 5 fingers, one band unit, long like xbase
xbsw0 itune bgate0 bsrc0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 40 mV
xbnp0a bgate0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnp0b bgate0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn0a bgate0 band0 bmid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn0b bmid0 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area

xbsrc1 bsrc1 vband vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.5 nf=10 ad=0.9425 as=1.131 pd=9.4 ps=11.28 $ 2 band units
xbsw1 itune bgate1 bsrc1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drop under 40 mV
xbnp1a bgate1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnp1b bgate1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn1a bgate1 band1 bmid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn1b bmid1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area

xbsrc2 bsrc2 vband vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.5 nf=20 ad=1.885 as=2.074 pd=18.8 ps=20.68 $ 4 band units
xbsw2 itune bgate2 bsrc2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ drop under 40 mV
xbnp2a bgate2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnp2b bgate2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn2a bgate2 band2 bmid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn2b bmid2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area

xbsrc3 bsrc3 vband vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=40 ad=3.77 as=3.958 pd=37.6 ps=39.48 $ 8 band units
xbsw3 itune bgate3 bsrc3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ drop under 40 mV
xbnp3a bgate3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnp3b bgate3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn3a bgate3 band3 bmid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn3b bmid3 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area

* band replica
* A fifth of each band source, switched by the same gates, and four fingers
* for the base where a fifth would be 3.2. With the 36-finger diode below, the
* fine span is 0.35 (4 + b) band units in band b: 1.4 units in band 0 against
* a band 0 step of one unit, and a fine share falling from 0.44 in band 0 to
* 0.42 in band 1, where 400 MHz lies at tt.
* The replica drains into the NMOS mirror at about 0.8 V, so it stays saturated
* where the core sources run short of headroom at the top code.
xrbase rbase vband vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=1 nf=4 ad=1.276 as=1.914 pd=9.96 ps=14.94 $ 4 fingers against 16 in xbase
xrbasesw nrep enb rbase vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, replica drop is not critical
xrsrc0 rsrc0 vband vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.5 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ a fifth of xbsrc0
xrsw0 nrep bgate0 rsrc0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, replica drop is not critical
xrsrc1 rsrc1 vband vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 $ a fifth of xbsrc1
xrsw1 nrep bgate1 rsrc1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, replica drop is not critical
xrsrc2 rsrc2 vband vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.5 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 $ a fifth of xbsrc2
xrsw2 nrep bgate2 rsrc2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, replica drop is not critical
xrsrc3 rsrc3 vband vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 nf=8 ad=0.754 as=0.9425 pd=7.52 ps=9.4 $ a fifth of xbsrc3
xrsw3 nrep bgate3 rsrc3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, replica drop is not critical

* fine reference
* The replica current sets the PMOS diode at vfg through a cascoded NMOS
* mirror, so a fine finger carries the replica current over the diode's finger
* count. vfine is the mirror's cascode gate, from bias_sel.
xnd nd nrep vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror input, long for matching at the replica's few uA
xndc nrep vfine nd vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ input cascode, matches the output's drain voltage
xnm nm nrep vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror output, matches xnd
xnmc vfg vfine nm vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ output cascode, holds the current while vfg follows vdd
xfd vfg vfg vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=1.5 nf=36 ad=3.132 as=3.306 pd=32.04 ps=33.82 $ 36 fine fingers, sets the fine span share
xfoff vfg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the fine gate off while en is low

* fine sources
* An off bit steers its current to vss instead of stopping it. The source stays
* saturated, so vfg sees the same gate load at every code.
xfsrc0 fsrc0 vfg vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one fine finger is the LSB
xfsw0 itune fgate0 fsrc0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum, current is small
xfnp0a fgate0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp0b fgate0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn0a fgate0 fine0 fmid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn0b fmid0 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump0 fsrc0 fgate0 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 120 uA

xfsrc1 fsrc1 vfg vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1.5 nf=2 ad=0.174 as=0.348 pd=1.78 ps=3.56 $ 2 fine fingers
xfsw1 itune fgate1 fsrc1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum, current is small
xfnp1a fgate1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp1b fgate1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn1a fgate1 fine1 fmid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn1b fmid1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump1 fsrc1 fgate1 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 120 uA

xfsrc2 fsrc2 vfg vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=1.5 nf=4 ad=0.348 as=0.522 pd=3.56 ps=5.34 $ 4 fine fingers
xfsw2 itune fgate2 fsrc2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near minimum, current is small
xfnp2a fgate2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp2b fgate2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn2a fgate2 fine2 fmid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn2b fmid2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump2 fsrc2 fgate2 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 120 uA

xfsrc3 fsrc3 vfg vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1.5 nf=8 ad=0.696 as=0.87 pd=7.12 ps=8.9 $ 8 fine fingers
xfsw3 itune fgate3 fsrc3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drop under 20 mV
xfnp3a fgate3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp3b fgate3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn3a fgate3 fine3 fmid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn3b fmid3 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump3 fsrc3 fgate3 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 120 uA

xfsrc4 fsrc4 vfg vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=1.5 nf=16 ad=1.392 as=1.566 pd=14.24 ps=16.02 $ 16 fine fingers
xfsw4 itune fgate4 fsrc4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 20 mV
xfnp4a fgate4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp4b fgate4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn4a fgate4 fine4 fmid4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn4b fmid4 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump4 fsrc4 fgate4 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 120 uA

xfsrc5 fsrc5 vfg vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=1.5 nf=32 ad=2.784 as=2.958 pd=28.48 ps=30.26 $ 32 fine fingers
xfsw5 itune fgate5 fsrc5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drop under 20 mV
xfnp5a fgate5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp5b fgate5 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn5a fgate5 fine5 fmid5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn5b fmid5 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump5 fsrc5 fgate5 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 120 uA

* dump return, open while en is low so the fine current stops too
xfdumpen fdump en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries at most 240 uA

* stop state
* With en low, itune and outp of every stage are pulled to vss and every source
* is off. Stages 1 and 2 are pulled on outp only, so the ring leaves the stop
* state with a small differential imbalance.
xpdit itune enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges itune in a few ns
xpd1 r1p enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum load on the ring node
xpd2 r2p enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum load on the ring node
xpdp outp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum load on the ring node
xpdn outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the output pair symmetric

.ends ringcore
