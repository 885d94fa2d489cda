Ring core supply, bias and stop checks
* cells: dd_cell ringcore

.option method=trap

* Bin on finger width (W/nf). Without this, ngspice bins fingered devices on
* total width, which gives wrong currents or stops on bad parameters.
.option wnflag=1

* supply, ring current through vmeas
vsup vdd 0 {vdd}
vmeas vdd vddring 0

* band bias fixture, four band units at 20 uA each
iband vband 0 80u
xbu1 vband vband vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbu2 vband vband vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbu3 vband vband vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbu4 vband vband vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fine bias fixture, four fine units at 2 uA each
ifine vfine 0 8u
xfu1 vfine vfine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfu2 vfine vfine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfu3 vfine vfine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfu4 vfine vfine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias sense sources, zero volts, carry the AC test signal
vbandsense vband vbandring dc 0 ac 0
vfinesense vfine vfinering dc 0 ac 0

* enable and code drivers, 100 ps edges through 1 kohm
ven ens 0 pulse(0 {vdd} 1n 0.1n 0.1n 1 2)
vb3 b3s 0 pulse(0 0 0.2n 0.1n 0.1n 1 2)
vb2 b2s 0 pulse(0 0 0.2n 0.1n 0.1n 1 2)
vb1 b1s 0 pulse(0 0 0.2n 0.1n 0.1n 1 2)
vb0 b0s 0 pulse(0 0 0.2n 0.1n 0.1n 1 2)
vf5 f5s 0 pulse(0 0 0.2n 0.1n 0.1n 1 2)
vf4 f4s 0 pulse(0 0 0.2n 0.1n 0.1n 1 2)
vf3 f3s 0 pulse(0 0 0.2n 0.1n 0.1n 1 2)
vf2 f2s 0 pulse(0 0 0.2n 0.1n 0.1n 1 2)
vf1 f1s 0 pulse(0 0 0.2n 0.1n 0.1n 1 2)
vf0 f0s 0 pulse(0 0 0.2n 0.1n 0.1n 1 2)
ren ens en 1k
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

* ring core
xring outp outn b3 b2 b1 b0 f5 f4 f3 f2 f1 f0 vbandring vfinering en vddring 0 ringcore

* output buffer input and route
cbufp outp 0 6f $ estimate of the output buffer input
cbufn outn 0 6f $ estimate of the output buffer input
cwirep outp 0 5f $ wire estimate, ring to buffer
cwiren outn 0 5f $ wire estimate, ring to buffer

.control
set num_threads=1
let vnominal = @vsup[dc]
let iband_nominal = @iband[dc]
let f800 = 0

* Codes near 800 and 400 MHz at tt, read off the tuning sweep
let code800 = 5*64 + 34
let code400 = 1*64 + 0

echo "running 800 MHz code at nominal supply"
let code = code800
let bit = 0
foreach src vf0 vf1 vf2 vf3 vf4 vf5 vb0 vb1 vb2 vb3
  let level = vnominal*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
  set source = $src
  alter @{$source}[pulse] = [ 0 $&level 0.2n 0.1n 0.1n 1 2 ]
  let bit = bit + 1
end
tran 10p 60n 0 10p
let diff = v(outp) - v(outn)
let tstart = -1
let tend = -1
meas tran tstart when diff=0 rise=1 td=25n
meas tran tend when diff=0 rise=21 td=25n
if tstart > 0 & tend > tstart
  let const.f800 = 20/(tend - tstart)/1e6
  meas tran iring avg i(vmeas) from=tstart to=tend
  meas tran out800_high max v(outp) from=tstart to=tend
  meas tran out800_low min v(outp) from=tstart to=tend
  meas tran outn800_high max v(outn) from=tstart to=tend
  meas tran outn800_low min v(outn) from=tstart to=tend
  meas tran itune800 avg v(xring.itune) from=tstart to=tend
  let power800_mw = iring*vnominal*1e3
  echo "f800 = $&const.f800"
  echo "power800_mw = $&power800_mw"
  echo "itune800 = $&itune800"
  echo "out800_high = $&out800_high"
  echo "out800_low = $&out800_low"
  echo "outn800_high = $&outn800_high"
  echo "outn800_low = $&outn800_low"
else
  echo "no oscillation at the 800 MHz code"
end

echo "running 800 MHz code with the supply 90 mV low"
alter vsup dc = vnominal - 0.09
tran 10p 60n 0 10p
let diff = v(outp) - v(outn)
let tstart = -1
let tend = -1
meas tran tstart when diff=0 rise=1 td=25n
meas tran tend when diff=0 rise=21 td=25n
if tstart > 0 & tend > tstart & const.f800 > 0
  let shift = 100*(20/(tend - tstart)/1e6 - const.f800)/const.f800
  echo "supply_shift_pct = $&shift"
else
  echo "no oscillation with the supply low"
end
alter vsup dc = vnominal

echo "running 800 MHz code with the band current 7.5 percent low"
alter iband dc = 0.925*iband_nominal
tran 10p 60n 0 10p
let diff = v(outp) - v(outn)
let tstart = -1
let tend = -1
meas tran tstart when diff=0 rise=1 td=25n
meas tran tend when diff=0 rise=21 td=25n
if tstart > 0 & tend > tstart & const.f800 > 0
  let shift = 100*(20/(tend - tstart)/1e6 - const.f800)/const.f800
  echo "band_drop_shift_pct = $&shift"
else
  echo "no oscillation with the band current low"
end
alter iband dc = iband_nominal

echo "running 400 MHz code"
let code = code400
let bit = 0
foreach src vf0 vf1 vf2 vf3 vf4 vf5 vb0 vb1 vb2 vb3
  let level = vnominal*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
  set source = $src
  alter @{$source}[pulse] = [ 0 $&level 0.2n 0.1n 0.1n 1 2 ]
  let bit = bit + 1
end
tran 10p 60n 0 10p
let diff = v(outp) - v(outn)
let tstart = -1
let tend = -1
meas tran tstart when diff=0 rise=1 td=25n
meas tran tend when diff=0 rise=11 td=25n
if tstart > 0 & tend > tstart
  let f400 = 10/(tend - tstart)/1e6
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
  alter @{$source}[pulse] = [ 0 $&vnominal 0.2n 0.1n 0.1n 1 2 ]
end
alter @ven[pulse] = [ 0 0 1n 0.1n 0.1n 1 2 ]
tran 10p 30n 0 10p
meas tran istop avg i(vmeas) from=20n to=30n
meas tran stop_outp_max max v(outp) from=20n to=30n
meas tran stop_outn_max max v(outn) from=20n to=30n
meas tran stop_itune_max max v(xring.itune) from=20n to=30n
let stop_current_ua = istop*1e6
echo "stop_current_ua = $&stop_current_ua"
echo "stop_outp_max = $&stop_outp_max"
echo "stop_outn_max = $&stop_outn_max"
echo "stop_itune_max = $&stop_itune_max"

* The AC operating point is taken at time zero, so hold every pulse at its
* final level from the start.
echo "measuring bias gate capacitance with every code bit high"
alter @ven[pulse] = [ $&vnominal $&vnominal 1n 0.1n 0.1n 1 2 ]
foreach src vf0 vf1 vf2 vf3 vf4 vf5 vb0 vb1 vb2 vb3
  set source = $src
  alter @{$source}[pulse] = [ $&vnominal $&vnominal 0.2n 0.1n 0.1n 1 2 ]
end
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
  alter @{$source}[pulse] = [ 0 0 0.2n 0.1n 0.1n 1 2 ]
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
