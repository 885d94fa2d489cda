VALTIC noise table case
* Made in a folder with header.spice from "python3 benches/deck.py header tt"
* and white_resistor.osdi from "openvaf white_resistor.va", run with
* "ngspice -b noise_table.sp", and noise_table.txt then gets a first line that
* names this deck. The vectors are named as in the jitter bench's tables: a kit
* nfet and poly resistor, a plain resistor, and a device whose noise has a
* thermal part and no flicker part, which the bench must refuse.
.include header.spice
.option wnflag=1

* Bias
vdd vdd 0 dc 1.8
vg g 0 dc 0.9

* Noise sources
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3
xr1 vdd d 0 sky130_fd_pr__res_high_po_0p35 l=10
r1 vdd d 20k
n1 vdd d white
.model white white_resistor r=50k

* Hold and 1 ohm sense, as the bench holds a ring node
rhold d hold 1e-3 noisy=0
vhold hold 0 dc 0.9
hsense out 0 vhold 1
vnoise noisein 0 dc 0 ac 1
rnoise noisein 0 1k noisy=0

.control
pre_osdi white_resistor.osdi
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) vnoise dec 2 1k 10g 1
setplot previous
wrdata noise_table.txt all
.endc
.end
