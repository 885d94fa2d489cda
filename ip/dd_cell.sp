* Dual-delay ring stage

* The stage is non-inverting from inp to outp. The ring crosses every link (inp
* takes outn of the stage before), and skp/skn take outp/outn of the stage two
* back, which lead inp/inn by one stage delay.
.subckt dd_cell inp inn skp skn outp outn itune vdd vss

* primary pair
* Low-threshold NMOS, because the gates only swing to itune (0.7 to 1.3 V).
* It brings the top code down to about 1.2 V of itune at tt, which leaves the
* band sources their headroom at 1.71 V.
xn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ twice minimum length for flicker noise, width sets the ring's current scale
xn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches xn1

* secondary pair on the injected current
* Low-threshold PMOS for the same headroom. Bodies sit on itune to keep vdd
* out of the delay.
xp3 outn skp itune itune sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ half the primary width, minimum length of the low-threshold device
xp4 outp skn itune itune sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xp3

* latch
* The latch is twice the secondary width, against the thesis sizing. With a
* narrower latch the two single-ended halves of the tail-less ring can fall
* into a common-mode or half-latched state at low itune.
xp5 outn outp itune itune sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ holds the halves in antiphase, still weaker than xn1
xp6 outp outn itune itune sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches xp5

.ends dd_cell
