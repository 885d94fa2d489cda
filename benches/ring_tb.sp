Ring core tuning sweep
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
xring outp outn b3 b2 b1 b0 f5 f4 f3 f2 f1 f0 vband vfine en vddring 0 ringcore

* output buffer input and route
cbufp outp 0 6f $ estimate of the output buffer input
cbufn outn 0 6f $ estimate of the output buffer input
cwirep outp 0 5f $ wire estimate, ring to buffer
cwiren outn 0 5f $ wire estimate, ring to buffer

.control
set num_threads=1
let vhigh = @vsup[dc]
let freqs = vector(32)
let itunes = vector(32)
let failures = 0
echo "sweeping 16 bands at fine 0 and 63"

let band = 0
while band < 16
  foreach fine 0 63
    let code = band*64 + $fine

    * set the ten code sources from the code
    let bit = 0
    foreach src vf0 vf1 vf2 vf3 vf4 vf5 vb0 vb1 vb2 vb3
      let level = vhigh*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
      set source = $src
      alter @{$source}[pulse] = [ 0 $&level 0.2n 0.1n 0.1n 1 2 ]
      let bit = bit + 1
    end

    * run past start-up, then time ten periods
    tran 10p 70n 0 10p
    let diff = v(outp) - v(outn)
    let tstart = -1
    let tend = -1
    meas tran tstart when diff=0 rise=1 td=20n
    meas tran tend when diff=0 rise=11 td=20n
    let itune = -1
    meas tran itune avg v(xring.itune) from=20n to=70n

    let index = 2*band + ($fine/63)
    set bandname = "$&band"
    if tstart > 0 & tend > tstart
      let f = 10/(tend - tstart)/1e6
      let const.freqs[index] = f
      let const.itunes[index] = itune
      echo "f_b{$bandname}_f$fine = $&f"
    else
      let const.failures = const.failures + 1
      echo "no oscillation at band {$bandname} fine $fine"
    end
  end
  let band = band + 1
end

* summarize the sweep
let fmin = vecmin(freqs)
let fmax = vecmax(freqs)
let itune_min = vecmin(itunes)
let itune_max = vecmax(itunes)
let overlap_min = 1000
let kf = 0
let best = 1e9
let band = 0
while band < 16
  let low = freqs[2*band]
  let high = freqs[2*band + 1]
  if band < 15
    let next = freqs[2*band + 2]
    let overlap = 100*(high - next)/(high - low)
    if overlap < overlap_min
      let overlap_min = overlap
    end
  end
  let distance = abs((low + high)/2 - 800)
  if low <= 800 & high >= 800 & distance < best
    let best = distance
    let kf = (high - low)/63
    let kfband = band
  end
  let band = band + 1
end
let lsb0_pct = 100*(freqs[1] - freqs[0])/63/freqs[0]

echo "fmin = $&fmin"
echo "fmax = $&fmax"
echo "fine_gain_800 = $&kf"
echo "overlap_min = $&overlap_min"
echo "lsb_band0_pct = $&lsb0_pct"
echo "itune_min = $&itune_min"
echo "itune_max = $&itune_max"
echo "failed_points = $&failures"
echo "fine gain taken over band $&kfband"
.endc

.end
