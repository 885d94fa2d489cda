Ring core supply, bias and stop checks
* cells: dd_cell ringcore bias_cgm bias_adp bias_sel outbuf div8

.option method=trap

* Shunt every node
* With en high the operating point at ff_cold does not converge without it.
* 1 Tohm draws picoamperes.
.option rshunt=1e12

* supply, ring core current through vmeas
vsup vdd 0 {vdd}
vmeas vdd vddring 0

* enable, mode and code drivers through 1 kohm
* en is high from the start, so each run starts with both biases settled.
ven ens 0 {vdd}
vmode modes 0 {vdd}
vclken clkens 0 {vdd}
vrst rsts 0 pwl(0 0 1n 0 1.1n {vdd})
vb3 b3s 0 0
vb2 b2s 0 0
vb1 b1s 0 0
vb0 b0s 0 0
vf5 f5s 0 0
vf4 f4s 0 0
vf3 f3s 0 0
vf2 f2s 0 0
vf1 f1s 0 0
vf0 f0s 0 0
ren ens en 1k
rmode modes mode 1k
rclken clkens clk_en 1k
rrst rsts rst_n 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
rf5 f5s f5 1k
rf4 f4s f4 1k
rf3 f3s f3 1k
rf2 f2s f2 1k
rf1 f1s f1 1k
rf0 f0s f0 1k

* bias chain
xcgm en vcg vdd 0 bias_cgm
xadp en vad vdd 0 bias_adp
xsel mode vcg vad vband vfine vdd 0 bias_sel
cw_vcg vcg 0 10f $ wire estimate, as in the analog top
cw_vad vad 0 10f $ wire estimate
cw_vband vband 0 15f $ wire estimate
cw_vfine vfine 0 15f $ wire estimate

* bias sense sources, zero volts, carry the AC test signal
vbandsense vband vbandring dc 0 ac 0
vfinesense vfine vfinering dc 0 ac 0

* ring core
xring outp outn b3 b2 b1 b0 f5 f4 f3 f2 f1 f0 vbandring vfinering en vddring 0 ringcore
cw_outp outp 0 3f $ wire estimate, ring to buffer
cw_outn outn 0 3f $ wire estimate, ring to buffer

* output buffer, divider and the tile's clock load
xbuf outp outn en clk_en clk_out clk_div vdd 0 outbuf
cw_div clk_div 0 5f $ wire estimate, buffer to divider
xdiv clk_div rst_n j3 j2 j1 j0 vdd 0 div8
xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f
xj3 j3 0 0 vdd vdd nj3 sky130_fd_sc_hd__inv_1
xj2 j2 0 0 vdd vdd nj2 sky130_fd_sc_hd__inv_1
xj1 j1 0 0 vdd vdd nj1 sky130_fd_sc_hd__inv_1
xj0 j0 0 0 vdd vdd nj0 sky130_fd_sc_hd__inv_1

* Starting voltages
* Each transient starts from the node voltages that benches/tune_start.spice
* holds for the analog top at tt (uic), because at ff_cold the operating point
* with en high does not converge. run_deck.sh writes start.spice from it, with
* the instance prefix of the analog top taken off. The supplies start at the
* corner's value, and two ring nodes start low to kick the ring.
.include start.spice
.ic v(vdd)={vdd} v(vddring)={vdd} v(en)={vdd} v(mode)={vdd} v(clk_en)={vdd}
.ic v(xring.r1p)=0 v(xring.r2n)=0

.control
set num_threads=1
let vnominal = @vsup[dc]

* Codes near 800 and 400 MHz at tt in adaptive mode, read off the tuning bench
let code800 = 8*64 + 36
let code400 = 1*64 + 19

* Each check runs one transient from the starting voltages and times ten
* periods of the ring after 62 ns, because the constant-gm bias takes about
* 60 ns to reach the corner's voltages from tt's. The check with en low
* takes the core current 50 to 60 ns after the start.
let f800 = 0
let f800_fallback = 0

echo "running 800 MHz code, adaptive"
let code = code800
let bit = 0
foreach src vf0 vf1 vf2 vf3 vf4 vf5 vb0 vb1 vb2 vb3
  let level = vnominal*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
  set source = $src
  alter @{$source}[dc] = $&level
  let bit = bit + 1
end
tran 20p 84n 0 20p uic
let diff = v(outp) - v(outn)
let tstart = -1
let tend = -1
meas tran tstart when diff=0 rise=1 td=62n
meas tran tend when diff=0 rise=11 td=62n
if tstart > 0 & tend > tstart
  let const.f800 = 10/(tend - tstart)/1e6
  meas tran iring avg i(vmeas) from=tstart to=tend
  meas tran out800_high max v(outp) from=tstart to=tend
  meas tran out800_low min v(outp) from=tstart to=tend
  meas tran outn800_high max v(outn) from=tstart to=tend
  meas tran outn800_low min v(outn) from=tstart to=tend
  meas tran itune800 avg v(xring.itune) from=tstart to=tend
  meas tran vfg800 avg v(xring.vfg) from=tstart to=tend
  meas tran vfine800 avg v(vfine) from=tstart to=tend
  let power800_mw = iring*vnominal*1e3
  echo "f800 = $&const.f800"
  echo "power800_mw = $&power800_mw"
  echo "itune800 = $&itune800"
  echo "vfg800 = $&vfg800"
  echo "vfine800 = $&vfine800"
  echo "out800_high = $&out800_high"
  echo "out800_low = $&out800_low"
  echo "outn800_high = $&outn800_high"
  echo "outn800_low = $&outn800_low"
else
  echo "no oscillation at the 800 MHz code"
end

echo "running 800 MHz code, adaptive, supply 90 mV low"
alter vsup dc = vnominal - 0.09
tran 20p 84n 0 20p uic
let diff = v(outp) - v(outn)
let tstart = -1
let tend = -1
meas tran tstart when diff=0 rise=1 td=62n
meas tran tend when diff=0 rise=11 td=62n
if tstart > 0 & tend > tstart & const.f800 > 0
  let shift = 100*(10/(tend - tstart)/1e6 - const.f800)/const.f800
  echo "adaptive_supply_shift_pct = $&shift"
else
  echo "no oscillation with the supply low"
end
alter vsup dc = vnominal

echo "running 800 MHz code, fallback"
alter vmode dc = 0
tran 20p 84n 0 20p uic
let diff = v(outp) - v(outn)
let tstart = -1
let tend = -1
meas tran tstart when diff=0 rise=1 td=62n
meas tran tend when diff=0 rise=11 td=62n
if tstart > 0 & tend > tstart
  let const.f800_fallback = 10/(tend - tstart)/1e6
  echo "f800_fallback = $&const.f800_fallback"
else
  echo "no oscillation at the 800 MHz code in fallback mode"
end

echo "running 800 MHz code, fallback, supply 90 mV low"
alter vsup dc = vnominal - 0.09
tran 20p 84n 0 20p uic
let diff = v(outp) - v(outn)
let tstart = -1
let tend = -1
meas tran tstart when diff=0 rise=1 td=62n
meas tran tend when diff=0 rise=11 td=62n
if tstart > 0 & tend > tstart & const.f800_fallback > 0
  let shift = 100*(10/(tend - tstart)/1e6 - const.f800_fallback)/const.f800_fallback
  echo "fallback_supply_shift_pct = $&shift"
else
  echo "no oscillation with the supply low in fallback mode"
end
alter vsup dc = vnominal
alter vmode dc = vnominal

echo "running 400 MHz code, adaptive"
let code = code400
let bit = 0
foreach src vf0 vf1 vf2 vf3 vf4 vf5 vb0 vb1 vb2 vb3
  let level = vnominal*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
  set source = $src
  alter @{$source}[dc] = $&level
  let bit = bit + 1
end
tran 20p 94n 0 20p uic
let diff = v(outp) - v(outn)
let tstart = -1
let tend = -1
meas tran tstart when diff=0 rise=1 td=62n
meas tran tend when diff=0 rise=9 td=62n
if tstart > 0 & tend > tstart
  let f400 = 8/(tend - tstart)/1e6
  meas tran out400_high max v(outp) from=tstart to=tend
  meas tran out400_low min v(outp) from=tstart to=tend
  meas tran outn400_high max v(outn) from=tstart to=tend
  meas tran outn400_low min v(outn) from=tstart to=tend
  meas tran itune400 avg v(xring.itune) from=tstart to=tend
  echo "f400 = $&f400"
  echo "itune400 = $&itune400"
  echo "out400_high = $&out400_high"
  echo "out400_low = $&out400_low"
  echo "outn400_high = $&outn400_high"
  echo "outn400_low = $&outn400_low"
else
  echo "no oscillation at the 400 MHz code"
end

echo "running with en low and every code bit high"
foreach src vf0 vf1 vf2 vf3 vf4 vf5 vb0 vb1 vb2 vb3
  set source = $src
  alter @{$source}[dc] = $&vnominal
end
alter ven dc = 0
tran 20p 60n 0 20p uic
meas tran istop avg i(vmeas) from=50n to=60n
meas tran stop_outp_max max v(outp) from=50n to=60n
meas tran stop_outn_max max v(outn) from=50n to=60n
meas tran stop_itune_max max v(xring.itune) from=50n to=60n
let stop_current_ua = istop*1e6
echo "stop_current_ua = $&stop_current_ua"
echo "stop_outp_max = $&stop_outp_max"
echo "stop_outn_max = $&stop_outn_max"
echo "stop_itune_max = $&stop_itune_max"
alter ven dc = vnominal

echo "measuring bias gate capacitance with every code bit high"
alter vbandsense ac = 1
ac lin 1 10meg 10meg
let c = abs(imag(i(vbandsense)/v(vbandring)))/(2*pi*1e7)*1e12
echo "cband_on_pf = $&c"
alter vbandsense ac = 0
alter vfinesense ac = 1
ac lin 1 10meg 10meg
let c = abs(imag(i(vfinesense)/v(vfinering)))/(2*pi*1e7)*1e12
echo "cfine_on_pf = $&c"
alter vfinesense ac = 0

echo "measuring bias gate capacitance with every code bit low"
foreach src vf0 vf1 vf2 vf3 vf4 vf5 vb0 vb1 vb2 vb3
  set source = $src
  alter @{$source}[dc] = 0
end
alter vbandsense ac = 1
ac lin 1 10meg 10meg
let c = abs(imag(i(vbandsense)/v(vbandring)))/(2*pi*1e7)*1e12
echo "cband_off_pf = $&c"
alter vbandsense ac = 0
alter vfinesense ac = 1
ac lin 1 10meg 10meg
let c = abs(imag(i(vfinesense)/v(vfinering)))/(2*pi*1e7)*1e12
echo "cfine_off_pf = $&c"
.endc

.end
