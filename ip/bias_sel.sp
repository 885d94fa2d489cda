* Bias selection
.subckt bias_sel mode vcg vad vband vfine vdd vss

* invert the mode
xmpi modeb mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xmni modeb mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* pass vad in adaptive mode
* Near 0.6 V only the NMOS conducts. The PMOS passes the supply level while
* the biases are disabled, so vband then sits at vdd.
xmna vband mode vad vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 200 ohm, well under the diode impedance
xmpa vband modeb vad vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmna

* pass vcg in fallback mode
xmnc vband modeb vcg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmna
xmpc vband mode vcg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmna

* cascode bias for the fine reference
* vfine is the gate of the NMOS cascodes in the ring core's fine mirror. A long,
* narrow diode on a few uA from vcg puts it about 0.4 V above a cascode's
* threshold, enough for the mirror at the top band and low enough for its
* input at band 0. With the biases disabled vcg is at vdd, so vfine falls and
* the fine reference stops.
xmpf vfine vcg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter band unit, about 5 uA
xmnf vfine vfine vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long for a high gate voltage

* wire loads
cw_vband vband vss 3f $ wire estimate
cw_vfine vfine vss 3f $ wire estimate

.ends bias_sel
