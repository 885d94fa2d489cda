* Clock output buffer

* static master-slave flop, rising edge, cleared while en is low
* The clear enters the forward gate of each half as a second input, a NAND
* in the master and a NOR in the slave, so it never fights a pass gate,
* whichever half is open.
.subckt outbuf_dff d q clk clkb en en_b vdd vss

* master, open while the clock is low
XNm1 d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, twice the minimum for the 6 to 10 fF of wiring on each node of the drawn flop
XPm1 d clk m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNm1
XNm2 m2 m1 m2_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ forward NAND, sets the regeneration rate, double width as two are in series and doubled again for the wiring
XNm2c m2_mid en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XNm2
XPm2 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the PMOS width of a forward inverter, for the wiring
XPm2c m2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear, minimum
XNm3 m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum
XPm3 m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak so the pass gate overrides it
XNm4 m3 clk m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate, closed while the clock is high
XPm4 m3 clkb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNm4

* slave, open while the clock is high
XNs1 m2 clk s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, twice the minimum for the 6 to 10 fF of wiring on each node of the drawn flop
XPs1 m2 clkb s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNs1
XNs2 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output NOR, drives the next stage, the feedback and the wiring
XNs2c q en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear, minimum
XPs2 q s1 s2_mid vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ double width as two are in series, for the same edge as XNs2
XPs2c s2_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XPs2
XNs3 s3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum
XPs3 s3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak so the pass gate overrides it
XNs4 s3 clkb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate, closed while the clock is low
XPs4 s3 clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNs4
.ends outbuf_dff

.subckt outbuf inp inn en clk_en clk_out clk_div vdd vss

* enable inverse, clears the gate and switches the input stage
XNen en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives about 15 um of gate, so the clear reaches clk_out within a few gate delays
XPen en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XNen

* differential input stage, PMOS inputs under cross-coupled NMOS loads
* The ring core parks both outputs at ground while en is low, which turns both
* inputs on. Each input therefore has its own header, since a shared one would
* join amp_n and amp_p through the two inputs, and the amplifier nodes are parked
* at opposite levels so that the cross-coupled pairs after them agree.
* Each amplifier node also has a low-threshold NMOS on its own input. The long
* loads alone let a node fall only after the other side had risen, over most
* of a half period, and the clock's high phase grew by that much.
XPhn head_n en_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ four times the input width, at 2.5 um it added 100 to 145 ps to the path delay at tt
XPhp head_p en_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ matches XPhn
XPi1 amp_n inp head_n vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the ring swings up from ground, so a PMOS input is on hard at its low level at every corner
XPi2 amp_p inn head_p vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ matches XPi1
XPpk amp_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks amp_n high while en is low, minimum load on the node
XNpk amp_p en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks amp_p low, balances the load of XPpk
XNi1 amp_n inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off at the ring's low level and pulls amp_n down at its high level, 1 um slows the ring by 0.8% at 800 MHz and 1.5 um by 1.2%
XNi2 amp_p inn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XNi1
XNa1 amp_n amp_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so a PMOS at the ring's 0.65 V high level loses and one at 0 V wins (ss cold to ff hot)
XNa2 amp_p amp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XNa1

* restore full swing, the cross-coupled pair pulls the two edges together
XNr1 ring_b amp_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the stage output
XPr1 ring_b amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNr1
XNr2 ring_t amp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XNr1
XPr2 ring_t amp_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XPr1
XNx1 ring_b ring_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the strength of the forward inverters
XPx1 ring_b ring_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as strong as XNx1, pulls the two sides to their crossing
XNx2 ring_t ring_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XNx1
XPx2 ring_t ring_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XPx1
XNr3 ring ring_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the gate, the flops, the latch and 18 fF of wiring
XPr3 ring ring_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as XNr3
XNr4 div_b ring_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on both sides of the pair
XPr4 div_b ring_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XNr4
XNck ring_n ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement for the pass gates, within 130 ps of ring at ss_hot on the drawn block
XPck ring_n ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNck

* divider clock, never gated
XNdiv clk_div div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the divider clock spine
XPdiv clk_div div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNdiv

* synchronise the enable into the ring clock
Xsync1 clk_en meta ring ring_n en en_b vdd vss outbuf_dff
Xsync2 meta sync ring ring_n en en_b vdd vss outbuf_dff

* delay the synchronised enable for latch hold
XNh1 sync_b sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only adds delay
XPh1 sync_b sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNh1
XNh2 sync_d sync_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNh1
XPh2 sync_d sync_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNh1

* gate latch, open while the ring clock is low, cleared while en is low
XNl1 sync_d ring_n latch vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, twice the minimum for the 6 to 9 fF of wiring on each latch node
XPl1 sync_d ring latch vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNl1
XNl2 latch_n latch latch_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ forward NAND, double width as two are in series and doubled again for the wiring
XNl2c latch_mid en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XNl2
XPl2 latch_n latch vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the PMOS width of a forward inverter, for the wiring
XPl2c latch_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear, minimum
XNl3 latch_keep latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum
XPl3 latch_keep latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak so the pass gate overrides it
XNl4 latch_keep ring latch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate, closed while the clock is high
XPl4 latch_keep ring_n latch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNl4
XNl5 enable_latched latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NAND input and 5.5 fF of wiring
XPl5 enable_latched latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XNl5

* gate and drive the tile clock
* en also enters the chain two stages before clk_out, directly and without
* the latch's delay. A falling en then holds clk_out low within one stage,
* while a ring edge that reached the NAND just before it would otherwise
* still pass as a short pulse.
XNg1 out1 ring nand_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, drives the first inverter at fan-out three
XNg2 nand_mid enable_latched vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XNg1
XPg1 out1 ring vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ raises out1 as fast as the series pair lowers it, at 1.5 um clk_out stayed high 3.5 points longer at tt
XPg2 out1 enable_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds out1 high while the gate is closed, its gate moves only on an enable
XNo1 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fan-out of about three, sharp edges keep the duty cycle flat over the corners
XPo1 out2 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 2.3 times the NMOS, as in every chain stage
XNo2 out3 out2 out3_mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ NAND with en, double width as two are in series
XNo2e out3_mid en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XNo2
XPo2 out3 out2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ as XNo1
XPo2e out3 en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lifts out3 as en falls, sized for the 17 um of final stage gates, so clk_out falls about 250 ps after en at tt
XNe2 en_fast en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverse of en for the clamp alone, so its delay is one light stage
XPe2 en_fast en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clamp's 8 um of gate at a fan-out of about three
XNo3c clk_out en_fast vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ clamp, outpulls XPo3 until out3 has risen
XNo3 clk_out out3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ final driver into the tile clock root and its wire
XPo3 clk_out out3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 2.4 times the NMOS, keeps the duty cycle near 50% at every corner

.ends outbuf
