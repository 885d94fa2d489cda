* Ring core with band and fine current sources

.subckt ringcore outp outn band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0 vband vfine en vdd vss

* three-stage ring
* Every link is crossed, and skp/skn come from the stage two back (the next
* stage in a ring of three): its outp to skp, its outn to skn.
x1 outn outp r2p r2n r1p r1n itune vdd vss dd_cell
x2 r1n r1p outp outn r2p r2n itune vdd vss dd_cell
x3 r2n r2p r1p r1n outp outn itune vdd vss dd_cell

* ring wiring
c1p r1p vss 4f $ wire estimate, stage output to next input and skew input
c1n r1n vss 4f $ wire estimate
c2p r2p vss 4f $ wire estimate
c2n r2n vss 4f $ wire estimate
c3p outp vss 4f $ wire estimate
c3n outn vss 4f $ wire estimate
cit itune vss 15f $ wire estimate, itune spans the three cells and every switch

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum area
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum area

* base source, on while en is high
xbase basesrc vband vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.5 nf=6 ad=1.9575 as=2.61 pd=15.24 ps=20.32 $ 3.375 band units, about 64 uA, sets band 0 fine 0 just under 300 MHz
xbasesw itune enb basesrc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ under 30 mV drop at 64 uA

* band sources
* Each switch is a low-threshold PMOS driven by nand(bit, en), so a set code
* bit can't pass current while en is low. Switches are sized for about 40 mV
* drop because the sources have only about 0.45 V left at the top code at 1.71 V.
xbsrc0 bsrc0 vband vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=4 ad=1.305 as=1.9575 pd=10.16 ps=15.24 $ 2.25 band units, about 43 uA, step about two thirds of the fine span
xbsw0 itune bgate0 bsrc0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drop under 40 mV
xbnp0a bgate0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnp0b bgate0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn0a bgate0 band0 bmid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn0b bmid0 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area

xbsrc1 bsrc1 vband vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=8 ad=2.61 as=3.2625 pd=20.32 ps=25.4 $ twice band 0
xbsw1 itune bgate1 bsrc1 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ drop under 40 mV
xbnp1a bgate1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnp1b bgate1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn1a bgate1 band1 bmid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn1b bmid1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area

xbsrc2 bsrc2 vband vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=16 ad=5.22 as=5.8725 pd=40.64 ps=45.72 $ four times band 0
xbsw2 itune bgate2 bsrc2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ drop under 40 mV
xbnp2a bgate2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnp2b bgate2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn2a bgate2 band2 bmid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn2b bmid2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area

xbsrc3 bsrc3 vband vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=32 ad=10.44 as=11.0925 pd=81.28 ps=86.36 $ eight times band 0
xbsw3 itune bgate3 bsrc3 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ drop under 40 mV
xbnp3a bgate3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnp3b bgate3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn3a bgate3 band3 bmid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xbnn3b bmid3 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area

* fine sources
* Fine sources are built of 0.42 um fingers at L=2, because a narrow finger
* carries more current per width than the W=1 unit (about 1.13 uA at tt).
* An off bit steers its current to vss instead of stopping it. The source stays
* saturated, so vfine sees the same gate load at every code.
xfsrc0 fsrc0 vfine vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum finger is the LSB
xfsw0 itune fgate0 fsrc0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum, current is tiny
xfnp0a fgate0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp0b fgate0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn0a fgate0 fine0 fmid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn0b fmid0 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump0 fsrc0 fgate0 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 36 uA

xfsrc1 fsrc1 vfine vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ two LSB fingers
xfsw1 itune fgate1 fsrc1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum, current is tiny
xfnp1a fgate1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp1b fgate1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn1a fgate1 fine1 fmid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn1b fmid1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump1 fsrc1 fgate1 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 36 uA

xfsrc2 fsrc2 vfine vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=2 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ four LSB fingers
xfsw2 itune fgate2 fsrc2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum, current is tiny
xfnp2a fgate2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp2b fgate2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn2a fgate2 fine2 fmid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn2b fmid2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump2 fsrc2 fgate2 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 36 uA

xfsrc3 fsrc3 vfine vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=2 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ eight LSB fingers
xfsw3 itune fgate3 fsrc3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop under 20 mV
xfnp3a fgate3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp3b fgate3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn3a fgate3 fine3 fmid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn3b fmid3 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump3 fsrc3 fgate3 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 36 uA

xfsrc4 fsrc4 vfine vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=2 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ sixteen LSB fingers
xfsw4 itune fgate4 fsrc4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drop under 20 mV
xfnp4a fgate4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp4b fgate4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn4a fgate4 fine4 fmid4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn4b fmid4 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump4 fsrc4 fgate4 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 36 uA

xfsrc5 fsrc5 vfine vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=2 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14 $ thirty-two LSB fingers
xfsw5 itune fgate5 fsrc5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 20 mV
xfnp5a fgate5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnp5b fgate5 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn5a fgate5 fine5 fmid5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfnn5b fmid5 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, minimum area
xfdump5 fsrc5 fgate5 fdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers at most 36 uA

* dump return, open while en is low so the fine current stops too
xfdumpen fdump en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries at most 71 uA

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
