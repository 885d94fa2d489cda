* Constant-gm bias
.subckt bias_cgm en vcg vdd vss

* invert the enable
xmpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xmni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* run the beta multiplier core
* Both non-diode devices are cascoded. Their drains would otherwise follow the
* supply, and the core current must hold within a small part of 1% for 90 mV.
* The PMOS half sits on vddc, a filtered copy of the supply. A fast step then
* reaches the core as a slow ramp, which its cascodes follow without a dip.
xmp1 p1 vp vddc vddc sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide for a low source-gate drop, keeps headroom at 1.71 V
xmp1c vn vpc p1 vddc sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode, short to keep vn light
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA near weak inversion, same finger as xmn2 and xmn3
xmp2 vp vp vddc vddc sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xmp1
xmn2c vp vnc n2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode, short to keep vnc light
xmn2 n2 vn ns vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four times xmn1
xr1 ns vss vss sky130_fd_pr__res_high_po_0p35 l=4.3 $ sets 10 uA, positive tempco of the 300 ohm poly

* bias the cascodes
xmp4 vnc vp vddc vddc sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ full core current, charges vnc quickly at start-up
xmn4 vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ narrow and long, puts vnc about 0.35 V above a cascode gate
xmn5 vpc vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the core current, sets the pace of vpc
xmp5 vpc vpc vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, sets vpc about 0.35 V above ground and about 0.3 V across xmp1

* mirror the core into the band-unit diode
xmn3 n3 vn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ eight times xmn1, 80 uA
xmn3c vcg vnc n3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ cascode, holds xmn3 while vcg follows the supply
xmp3 vcg vcg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four band units at 20 uA each

* start the core
* xmns2 releases the kick only once vnc is up, because the core can rest part
* way with its cascodes off. xmns5 lifts vnc along with su, so the cascodes
* conduct while the kick runs.
xmps1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 4 uA
xmns2 su vnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers xmps1 once vnc is up
xmns3 vp su vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ kick current, off with su low
xmns4 vpc su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the PMOS cascode during the kick
xmns5 vdd su vnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, stays under 1 uA once su is low

* hold every node off while disabled
xmpe1 vp en vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmpe2 vcg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmpe3 vpc en vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmne1 vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmne2 su enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmne3 vnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* filter the core supply
xrc vdd vddc vss sky130_fd_pr__res_high_po_0p35 l=2.3 $ about 2 kohm, 8 ns with 4 pF and a 70 mV drop
xcc1 vddc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, four in parallel
xcc2 vddc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcc3 vddc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcc4 vddc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* decouple the bias nodes
* Each gate node is tied to the rail its own devices are referenced to, so a
* supply step moves it with that rail. vp and vpc need little now that vddc is
* filtered, and more slows the start-up.
xc1 vp vddc sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
xc2 vn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xc3 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, against the ground capacitance of the band route and sources
xc4 vnc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, against coupling from vcg and vp
xc5 vpc vddc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF

* wire loads
cw_vp vp vss 2f $ wire estimate
cw_vn vn vss 2f $ wire estimate
cw_vnc vnc vss 2f $ wire estimate
cw_vcg vcg vss 3f $ wire estimate

.ends bias_cgm
