* Supply rise sense

.subckt vsense en arm clk_en rise gate vdd vss

* filter, threshold and bias reference in one branch
XRf vdd supply_filtered vss sky130_fd_pr__res_xhigh_po w=0.69 l=0.45 $ filter resistor, its drop at the reference current is most of the threshold (1.2 to 1.4 mV)
XCf supply_filtered vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ with XRf and the pair gate, 0.8 to 1.3 ns of lag, ripple at 800 MHz down to a fifth
XRd supply_filtered bias_top vss sky130_fd_pr__res_xhigh_po w=0.35 l=160 $ sets the 0.9 uA reference, same material as XRf so their ratio holds over process and temperature
XNen bias_top en nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the only DC path while en is low
XNoff nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the mirror gates while en is low, else the tails run on for microseconds
XNb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror reference, small gate so the bias settles soon after en rises

* hold
XPsw vdd hold held vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half-micron length keeps the leak at a 90 mV droop and 125 C to 0.3 mV in 10 us, double width keeps the tracking time constant at 13 to 26 ns
XCh held vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, pedestal of XPsw about 0.9 mV

* first stage, resistor loads
XN1 a1 supply_filtered tail1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ input pair, weak inversion at the gate level of vdd, 20 um2 for 1.1 mV of pair mismatch
XN2 a2 held tail1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches XN1
XNt1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ nine times the reference, 8.4 uA
XRl1 vdd a1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=28.5 $ about 90 kOhm, 0.38 V drop keeps XN1 in saturation at ss_hot
XRl2 vdd a2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=28.5 $ matches XRl1

* second stage, resistor loads
XN5 b1 a2 tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, its gate is the first-stage load, which sets the speed
XN6 b2 a1 tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XN5
XNt3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the reference
XRl3 vdd b1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=63 $ about 200 kOhm, gain of 4.6
XRl4 vdd b2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=63 $ matches XRl3

* third stage, mirror into the latch node
XN3 detect b2 tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, light load on the second stage
XN4 mirror b1 tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XN3
XP3 detect mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, the output swing starts from the clamp
XP4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XP3
XPcl detect tail2 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamps the idle detect node a PMOS threshold above tail2, so a trip swings it only 0.5 V to the latch threshold
XNt2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the reference, speed of the last stage at ss_hot

* arm and enable
XPen en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNen2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPn1 hold_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPn2 hold_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNn1 hold_b arm nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNn2 nand_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPh hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the switch gate and the latch reset
XNh hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPh

* rise latch on the detect node, reset while not armed
XPr detect hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, far stronger than the mirror
XNk detect rise keeper_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the latch node low once set, far stronger than the mirror
XNa keeper_mid hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the keeper while not armed, so the reset wins
XPk rise detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XNk1, so the latch fires at about half supply on the way down
XNk1 rise detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPk

* gate is clk_en and en and not rise
XPe1 clock_allowed_b clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPe2 clock_allowed_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNe1 clock_allowed_b clk_en allow_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNe2 allow_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPo1 nor_mid clock_allowed_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, drives one clock gate input
XPo2 gate rise nor_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPo1
XNo1 gate rise vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise pulls gate low in one step, the delay path
XNo2 gate clock_allowed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends vsense
