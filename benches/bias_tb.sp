* Bias chain testbench

.option method=trap

* The adaptive chain (mode high) and the fallback chain (mode low) run side by
* side, each driving its own ring core at band 5, fine 34. Bias blocks and ring
* have their own supplies, so both currents can be read, and every supply steps
* from vdd+90 mV down to vdd with a 1 ns edge at tstep.
.param tstep=200n
.param tstop=260n

* supplies
vbiasa vdda 0 pwl(0 {vdd+0.09} {tstep} {vdd+0.09} {tstep+1n} {vdd})
vbiasf vddf 0 pwl(0 {vdd+0.09} {tstep} {vdd+0.09} {tstep+1n} {vdd})
vringa vdra 0 pwl(0 {vdd+0.09} {tstep} {vdd+0.09} {tstep+1n} {vdd})
vringf vdrf 0 pwl(0 {vdd+0.09} {tstep} {vdd+0.09} {tstep+1n} {vdd})
vload vddl 0 pwl(0 {vdd+0.09} {tstep} {vdd+0.09} {tstep+1n} {vdd})

* enable from a kit buffer
vensrc ensrc 0 pulse(0 {vdd+0.09} 5n 100p 100p 1u 2u)
rensrc ensrc ena 100
xenbuf ena 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

* mode and code from kit tie cells
xtiea 0 0 vddl vddl hi lo sky130_fd_sc_hd__conb_1

* adaptive chain
xcgma en vcga vdda 0 bias_cgm
xadpa en vada vdda 0 bias_adp
xsela hi vcga vada vbanda vfinea vdda 0 bias_sel
cwa1 vcga 0 10f $ wire estimate, as in the analog top
cwa2 vada 0 10f $ wire estimate
cwa3 vbanda 0 15f $ wire estimate
cwa4 vfinea 0 15f $ wire estimate
xringa outpa outna lo hi lo hi hi lo lo lo hi lo vbanda vfinea en vdra 0 ringcore
xbufa outpa outna en lo clka diva vddl 0 outbuf
cdiva diva 0 5f

* fallback chain
xcgmf en vcgf vddf 0 bias_cgm
xadpf en vadf vddf 0 bias_adp
xself lo vcgf vadf vbandf vfinef vddf 0 bias_sel
cwf1 vcgf 0 10f $ wire estimate, as in the analog top
cwf2 vadf 0 10f $ wire estimate
cwf3 vbandf 0 15f $ wire estimate
cwf4 vfinef 0 15f $ wire estimate
xringf outpf outnf lo hi lo hi hi lo lo lo hi lo vbandf vfinef en vdrf 0 ringcore
xbuff outpf outnf en lo clkf divf vddl 0 outbuf
cdivf divf 0 5f

* probe units
* One band unit and one fine finger on each chain, source-drain held at 0.9 V.
* They are not part of the ring and show the bias alone. The fine gate is
* inside the ring core (vfg, set by the band replica), so a unity buffer
* copies it to the fine probe without loading it.
efga fga 0 xringa.vfg 0 1
efgf fgf 0 xringf.vfg 0 1
xpba pba vbanda vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpba vddl pba 0.9
xpfa pfa fga vddl vddl sky130_fd_pr__pfet_01v8 w=0.6 l=1.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
vpfa vddl pfa 0.9
xpbf pbf vbandf vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpbf vddl pbf 0.9
xpff pff fgf vddl vddl sky130_fd_pr__pfet_01v8 w=0.6 l=1.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
vpff vddl pff 0.9

.control
set num_threads=1
echo "running enable, start-up and supply step"
let tstep = 200n
let tstop = 260n
tran 20p 260n 0 20p
linearize
let dt = 20p
let n = length(time)
let k = vector(n)
let istep = floor(tstep/dt)

* measure each chain in turn
set chains = ( a f )
set modes = ( adaptive fallback )
foreach index 1 2
  set chain = $chains[$index]
  set mode = $modes[$index]
  echo "measuring the $mode chain"
  let diff = v(outp$chain) - v(outn$chain)
  let iring = -i(vring$chain)
  let ibias = -i(vbias$chain)
  let band = -i(vpb$chain)
  let fine = -i(vpf$chain)
  let vsg = v(vdd$chain) - v(vband$chain)

  * count ring cycles before the step
  let above = diff gt 0
  let rises = (above[1,n-1] - above[0,n-2]) gt 0.5
  let before = mean(rises*(k[1,n-1] lt istep))*(n - 1)
  let total = mean(rises)*(n - 1)
  if before lt 30
    echo "error: the $mode ring runs too slowly or not at all before the step"
  else
  let r0 = before - 10
  let r1 = before
  let r4 = before + 4
  let r5 = before + 5
  let rend = total - 1
  let rend0 = total - 11
  meas tran tp0 when diff=0 rise=$&r0 > /dev/null
  meas tran tp1 when diff=0 rise=$&r1 > /dev/null
  meas tran tc4 when diff=0 rise=$&r4 > /dev/null
  meas tran tc5 when diff=0 rise=$&r5 > /dev/null
  meas tran te0 when diff=0 rise=$&rend0 > /dev/null
  meas tran te1 when diff=0 rise=$&rend > /dev/null
  let per = (tp1 - tp0)/10
  let f0 = 1/per
  let fourth_pct = (1/(tc5 - tc4) - f0)/f0*100
  let final_pct = (10/(te1 - te0) - f0)/f0*100
  let f0_mhz = f0/1e6

  * take pre-step and final references over whole cycles
  meas tran iring0 avg iring from=$&tp0 to=$&tp1 > /dev/null
  meas tran iring1 avg iring from=$&te0 to=$&te1 > /dev/null
  meas tran band0 avg band from=$&tp0 to=$&tp1 > /dev/null
  meas tran band1 avg band from=$&te0 to=$&te1 > /dev/null
  meas tran fine0 avg fine from=$&tp0 to=$&tp1 > /dev/null
  meas tran fine1 avg fine from=$&te0 to=$&te1 > /dev/null
  meas tran vsg0 avg vsg from=$&tp0 to=$&tp1 > /dev/null
  meas tran vsg1 avg vsg from=$&te0 to=$&te1 > /dev/null
  meas tran ibias1 avg ibias from=$&te0 to=$&te1 > /dev/null

  * sample one ring cycle centred 2, 4 and 10 ns after the step
  foreach at 2 4 10
    let ta = tstep + $at*1n - per/2
    let tb = tstep + $at*1n + per/2
    meas tran ir avg iring from=$&ta to=$&tb > /dev/null
    meas tran bd avg band from=$&ta to=$&tb > /dev/null
    meas tran fn avg fine from=$&ta to=$&tb > /dev/null
    meas tran tfa when diff=0 rise=1 td=$&ta > /dev/null
    meas tran tfb when diff=0 rise=2 td=$&ta > /dev/null
    let ring_pct = (ir - iring0)/iring0*100
    let band_pct = (bd - band0)/band0*100
    let fine_pct = (fn - fine0)/fine0*100
    let freq_pct = (1/(tfb - tfa) - f0)/f0*100
    echo "{$mode}_ring_current_{$at}ns_pct = $&ring_pct"
    echo "{$mode}_band_probe_{$at}ns_pct = $&band_pct"
    echo "{$mode}_fine_probe_{$at}ns_pct = $&fine_pct"
    echo "{$mode}_freq_{$at}ns_pct = $&freq_pct"
  end

  * print the settled changes and the fourth cycle
  let ring_final = (iring1 - iring0)/iring0*100
  let band_final = (band1 - band0)/band0*100
  let fine_final = (fine1 - fine0)/fine0*100
  let ring_ua = iring0*1e6
  let band_ua = band0*1e6
  let fine_ua = fine0*1e6
  let bias_ua = ibias1*1e6
  echo "{$mode}_freq_mhz = $&f0_mhz"
  echo "{$mode}_freq_fourth_cycle_pct = $&fourth_pct"
  echo "{$mode}_freq_final_pct = $&final_pct"
  echo "{$mode}_ring_current_ua = $&ring_ua"
  echo "{$mode}_ring_current_final_pct = $&ring_final"
  echo "{$mode}_band_probe_ua = $&band_ua"
  echo "{$mode}_band_probe_final_pct = $&band_final"
  echo "{$mode}_fine_probe_ua = $&fine_ua"
  echo "{$mode}_fine_probe_final_pct = $&fine_final"
  echo "{$mode}_bias_supply_ua = $&bias_ua"

  * settle the cycle-averaged vband gate drive to 1% of its change
  * The fallback change is too small for this to mean anything.
  let m = floor(per/dt)
  let kk = k[0,n-1-m]
  if $index eq 1
    let cum = avg(vsg)*(k + 1)
    let vsg_avg = (cum[m,n-1] - cum[0,n-1-m])/m
    let err = abs(vsg_avg - vsg1) gt 0.01*abs(vsg1 - vsg0)
    let last = vecmax(kk*err*(kk gt istep - m/2))
    let settle_ns = ((last + m/2 - istep)*dt)*1e9
    echo "{$mode}_vband_settle_ns = $&settle_ns"
  end

  * time the start-up from en at half supply to the band probe and the ring
  * current within 1% of their pre-step values
  meas tran ten when v(en)=0.9 rise=1 > /dev/null
  let cum = avg(band)*(k + 1)
  let band_avg = (cum[m,n-1] - cum[0,n-1-m])/m
  let err = abs(band_avg - band0) gt 0.01*band0
  let last = vecmax(kk*err*(kk lt istep - m))
  let startup_ns = ((last + m/2)*dt - ten)*1e9
  echo "{$mode}_band_startup_ns = $&startup_ns"
  let cum = avg(iring)*(k + 1)
  let ir_avg = (cum[m,n-1] - cum[0,n-1-m])/m
  let err = abs(ir_avg - iring0) gt 0.01*iring0
  let last = vecmax(kk*err*(kk lt istep - m))
  let startup_ns = ((last + m/2)*dt - ten)*1e9
  echo "{$mode}_ring_startup_ns = $&startup_ns"
  end
end

* check the disabled state just before en rises
meas tran ioff avg i(vbiasa) from=3n to=4n > /dev/null
meas tran vdoff avg v(vdda) from=3n to=4n > /dev/null
meas tran vboff avg v(vbanda) from=3n to=4n > /dev/null
meas tran vfoff avg v(vfinea) from=3n to=4n > /dev/null
let off_supply_na = -ioff*1e9
let off_vband_mv = (vdoff - vboff)*1000
let off_vfine_mv = (vdoff - vfoff)*1000
echo "off_supply_na = $&off_supply_na"
echo "off_vband_mv = $&off_vband_mv"
echo "off_vfine_mv = $&off_vfine_mv"
echo "done"
.endc

.end
