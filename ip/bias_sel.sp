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

* scale the constant-gm current down to the fine unit
xmpf nf vcg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one band unit, 20 uA
xmnf1 nf nf vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ long for matching
xmnf2 vfine nf vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ a fifth of xmnf1, 4 uA
* Two fine units, not four. At l=2 the kit's pfet bins give W=4 nf=4 no valid
* parameter set, while W=2 nf=2 matches W=1 nf=1 exactly.
xmpfd vfine vfine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ two fine units at 2 uA each

* pull vfine to vdd while the reference is off
* vcg near vdd means bias_cgm is disabled. The sensing NMOS is kept small
* because its gate capacitance to ground delays vcg in a supply step.
xmps fen vcg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins easily against xmns with vcg near 0.6 V
xmns fen vcg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, well under 1 uA with vcg near 0.6 V
xmpu vfine fen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* wire loads
cw_nf nf vss 2f $ wire estimate
cw_vband vband vss 3f $ wire estimate
cw_vfine vfine vss 3f $ wire estimate

.ends bias_sel
