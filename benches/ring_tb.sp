Ring core tuning sweep
* cells: dd_cell ringcore bias_cgm bias_adp bias_sel outbuf div8

.option method=trap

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

* ring core
xring outp outn b3 b2 b1 b0 f5 f4 f3 f2 f1 f0 vband vfine en vddring 0 ringcore
cw_outp outp 0 3f $ wire estimate, ring to buffer
cw_outn outn 0 3f $ wire estimate, ring to buffer

* output buffer, divider and the tile's clock load
xbuf outp outn clk_en clk_out clk_div vdd 0 outbuf
cw_div clk_div 0 5f $ wire estimate, buffer to divider
xdiv clk_div rst_n j3 j2 j1 j0 vdd 0 div8
xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f
xj3 j3 0 0 vdd vdd nj3 sky130_fd_sc_hd__inv_1
xj2 j2 0 0 vdd vdd nj2 sky130_fd_sc_hd__inv_1
xj1 j1 0 0 vdd vdd nj1 sky130_fd_sc_hd__inv_1
xj0 j0 0 0 vdd vdd nj0 sky130_fd_sc_hd__inv_1

* ring kick
* The operating point holds two ring nodes low, so the ring leaves its
* balanced point as soon as the transient starts.
.ic v(xring.r1p)=0 v(xring.r2n)=0

.control
set num_threads=1
let vhigh = @vsup[dc]
let freqs = vector(32)
let itunes = vector(32)
let currents = vector(32)
let failures = 0
echo "sweeping 16 bands at fine 0 and 63, adaptive bias"

let band = 0
while band < 16
  foreach fine 0 63
    let code = band*64 + $fine

    * set the ten code sources from the code
    let bit = 0
    foreach src vf0 vf1 vf2 vf3 vf4 vf5 vb0 vb1 vb2 vb3
      let level = vhigh*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
      set source = $src
      alter @{$source}[dc] = $&level
      let bit = bit + 1
    end

    * run past the kick, then time three periods
    tran 20p 25n 0 20p
    let diff = v(outp) - v(outn)
    let tstart = -1
    let tend = -1
    meas tran tstart when diff=0 rise=1 td=12n
    meas tran tend when diff=0 rise=4 td=12n
    let itune = -1
    meas tran itune avg v(xring.itune) from=12n to=25n
    meas tran icore avg i(vmeas) from=12n to=25n

    let index = 2*band + ($fine/63)
    set bandname = "$&band"
    if tstart > 0 & tend > tstart
      let f = 3/(tend - tstart)/1e6
      let const.freqs[index] = f
      let const.itunes[index] = itune
      let const.currents[index] = icore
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
let icore_max_ua = vecmax(currents)*1e6
let overlap_min = 1000
let band = 0
while band < 15
  let low = freqs[2*band]
  let high = freqs[2*band + 1]
  let next = freqs[2*band + 2]
  let overlap = 100*(high - next)/(high - low)
  if overlap < overlap_min
    let overlap_min = overlap
  end
  let band = band + 1
end
let span0_pct = 100*(freqs[1] - freqs[0])/freqs[0]

echo "fmin = $&fmin"
echo "fmax = $&fmax"
echo "overlap_min = $&overlap_min"
echo "band0_fine_span_pct = $&span0_pct"
echo "itune_min = $&itune_min"
echo "itune_max = $&itune_max"
echo "icore_max_ua = $&icore_max_ua"
echo "failed_points = $&failures"
.endc

.end
