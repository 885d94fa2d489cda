* TSPC Johnson divide-by-8

* TSPC rising-edge flop with asynchronous clear
.subckt div8_tspc d clk rst_n qb vdd vss

* sample stage
XP1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two PMOS in series, so twice the NMOS width
XP2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XP1
XN1 x d s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, X is a light node
XN2 s2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the pull-down while X is held high in reset
XP3 x rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds X high in reset, so Y discharges and QB stays high after release

* precharge stage
XP4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges Y within the low half at 1.7 GHz
XN3 y x s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, so Y falls before the output stack can dent QB
XN4 s3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN3

* output stage
XP5 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores QB after the evaluation race
XN5 qb y s4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weaker than the Y pull-down to limit the race dip
XN6 s4 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clock at the bottom, so S4 is never left empty to share charge with QB
XP6 qb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the flop, QB high means j low
.ends div8_tspc

.subckt div8 clk rst_n j3 j2 j1 j0 vdd vss

* Johnson ring, j0 takes the complement of j3
Xf0 qb3 clk rst_n qb0 vdd vss div8_tspc
Xf1 q0 clk rst_n qb1 vdd vss div8_tspc
Xf2 q1 clk rst_n qb2 vdd vss div8_tspc
Xf3 q2 clk rst_n qb3 vdd vss div8_tspc

* feed the next flop
XNq0 q0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input
XPq0 q0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNq0
XNq1 q1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNq0
XPq1 q1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNq0
XNq2 q2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNq0
XPq2 q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNq0

* keep each flop's output node
* QB is dynamic while the clock is low, and the clock is parked low while en
* is low. Left alone, QB drifts to mid-supply and the inverters on it conduct
* (41 uA at ff_cold). A weak inverter from the state output holds it.
XNk0 qb0 j0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, only has to beat leakage, loses to every flop transistor on QB
XPk0 qb0 j0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNk0
XNk1 qb1 j1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNk0
XPk1 qb1 j1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNk0
XNk2 qb2 j2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNk0
XPk2 qb2 j2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNk0
XNk3 qb3 j3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNk0
XPk3 qb3 j3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNk0

* buffer the state outputs
XNj0 j0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives a standard-cell input and its wire
XPj0 j0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ as XNj0
XNj1 j1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XNj0
XPj1 j1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ as XNj0
XNj2 j2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XNj0
XPj2 j2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ as XNj0
XNj3 j3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XNj0
XPj3 j3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ as XNj0

.ends div8
