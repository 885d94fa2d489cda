* Bias chain testbench
* cells: bias_cgm bias_adp bias_sel

* The adaptive chain (mode high) and the fallback chain (mode low) run side by
* side. Each has its own bias supply, so its current can be read, and both
* supplies step from vdd+90 mV down to vdd with a 1 ns edge at tstep.
.param tstep=400n

* supplies
vbiasa vdda 0 pwl(0 {vdd+0.09} {tstep} {vdd+0.09} {tstep+1n} {vdd})
vbiasf vddf 0 pwl(0 {vdd+0.09} {tstep} {vdd+0.09} {tstep+1n} {vdd})
vload vddl 0 pwl(0 {vdd+0.09} {tstep} {vdd+0.09} {tstep+1n} {vdd})

* enable from a kit buffer
vensrc ensrc 0 pulse(0 {vdd+0.09} 5n 100p 100p 1u 2u)
rensrc ensrc ena 100
xenbuf ena 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

* adaptive chain
xtiea 0 0 vdda vdda hia loa sky130_fd_sc_hd__conb_1
xcgma en vcga vdda 0 bias_cgm
xadpa en vada vdda 0 bias_adp
xsela hia vcga vada vbanda vfinea vdda 0 bias_sel

* fallback chain
xtief 0 0 vddf vddf hif lof sky130_fd_sc_hd__conb_1
xcgmf en vcgf vddf 0 bias_cgm
xadpf en vadf vddf 0 bias_adp
xself lof vcgf vadf vbandf vfinef vddf 0 bias_sel

* ring load estimate on each chain
* The 40 band units and 32 fine units have their drains held at 0.9 V, so their
* current also carries their own channel-length modulation in the step. One
* extra unit of each kind (the probes) has its source-drain voltage held at
* 0.9 V and shows the bias alone.
xlba dba vbanda vddl vddl sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=23.78 pd=183.2 ps=187.78
vdba dba 0 0.9
xlfa dfa vfinea vddl vddl sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
vdfa dfa 0 0.9
xpba pba vbanda vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpba vddl pba 0.9
xpfa pfa vfinea vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpfa vddl pfa 0.9

xlbf dbf vbandf vddl vddl sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=23.78 pd=183.2 ps=187.78
vdbf dbf 0 0.9
xlff dff vfinef vddl vddl sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
vdff dff 0 0.9
xpbf pbf vbandf vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpbf vddl pbf 0.9
xpff pff vfinef vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpff vddl pff 0.9

.control
set num_threads=1
echo "running enable and supply step"
tran 20p 500n 0 50p

* unit currents
let la = i(vdba)/40
let lf = i(vdbf)/40
let pa = -i(vpba)
let pf = -i(vpbf)
let fa = -i(vpfa)
let ff = -i(vpff)
let fl = i(vdff)/32
let ibias = -i(vbiasa)

* sample before and after the step
meas tran la0 avg la from=380n to=395n > /dev/null
meas tran la1 avg la from=480n to=495n > /dev/null
meas tran lf0 avg lf from=380n to=395n > /dev/null
meas tran lf1 avg lf from=480n to=495n > /dev/null
meas tran pa0 avg pa from=380n to=395n > /dev/null
meas tran pa1 avg pa from=480n to=495n > /dev/null
meas tran pf0 avg pf from=380n to=395n > /dev/null
meas tran pf1 avg pf from=480n to=495n > /dev/null
meas tran fa1 avg fa from=480n to=495n > /dev/null
meas tran ff0 avg ff from=380n to=395n > /dev/null
meas tran ff1 avg ff from=480n to=495n > /dev/null
meas tran fl1 avg fl from=480n to=495n > /dev/null
meas tran ib1 avg ibias from=480n to=495n > /dev/null
meas tran vd1 avg v(vdda) from=480n to=495n > /dev/null
meas tran la2 find la at=402n > /dev/null
meas tran la4 find la at=404n > /dev/null
meas tran la10 find la at=410n > /dev/null
meas tran lf2 find lf at=402n > /dev/null
meas tran lf4 find lf at=404n > /dev/null
meas tran lf10 find lf at=410n > /dev/null
meas tran pa2 find pa at=402n > /dev/null
meas tran pa4 find pa at=404n > /dev/null
meas tran pa10 find pa at=410n > /dev/null
meas tran pf2 find pf at=402n > /dev/null
meas tran pf4 find pf at=404n > /dev/null
meas tran pf10 find pf at=410n > /dev/null

* settle vband to 1% of its change
meas tran va0 avg v(vbanda) from=380n to=395n > /dev/null
meas tran va1 avg v(vbanda) from=480n to=495n > /dev/null
meas tran vf0 avg v(vbandf) from=380n to=395n > /dev/null
meas tran vf1 avg v(vbandf) from=480n to=495n > /dev/null
let erra = abs(v(vbanda) - va1) - 0.01*abs(va1 - va0)
let errf = abs(v(vbandf) - vf1) - 0.01*abs(vf1 - vf0)
meas tran tsa when erra=0 fall=last > /dev/null
meas tran tsf when errf=0 fall=last > /dev/null

* time the start-up from en at half supply to the probe within 1%
meas tran ten when v(en)=0.9 rise=1 > /dev/null
let erua = abs(pa - pa0) - 0.01*pa0
let eruf = abs(pf - pf0) - 0.01*pf0
meas tran tua when erua=0 fall=last from=5n to=390n > /dev/null
meas tran tuf when eruf=0 fall=last from=5n to=390n > /dev/null

* check the disabled state just before en rises
meas tran ioff avg ibias from=3n to=4n > /dev/null
meas tran vdoff avg v(vdda) from=3n to=4n > /dev/null
meas tran vboff avg v(vbanda) from=3n to=4n > /dev/null
meas tran vfoff avg v(vfinea) from=3n to=4n > /dev/null

echo "figures"
let band_unit_adaptive_ua = la1*1e6
let band_unit_fallback_ua = lf1*1e6
let band_probe_adaptive_ua = pa1*1e6
let band_probe_fallback_ua = pf1*1e6
let fine_unit_adaptive_ua = fa1*1e6
let fine_unit_fallback_ua = ff1*1e6
let fine_load_unit_ua = fl1*1e6
print band_unit_adaptive_ua band_unit_fallback_ua band_probe_adaptive_ua band_probe_fallback_ua
print fine_unit_adaptive_ua fine_unit_fallback_ua fine_load_unit_ua

let adaptive_droop_pct = (la1 - la0)/la0*100
let adaptive_droop_2ns_pct = (la2 - la0)/la0*100
let adaptive_droop_4ns_pct = (la4 - la0)/la0*100
let adaptive_droop_10ns_pct = (la10 - la0)/la0*100
let fallback_droop_pct = (lf1 - lf0)/lf0*100
let fallback_droop_2ns_pct = (lf2 - lf0)/lf0*100
let fallback_droop_4ns_pct = (lf4 - lf0)/lf0*100
let fallback_droop_10ns_pct = (lf10 - lf0)/lf0*100
print adaptive_droop_pct adaptive_droop_2ns_pct adaptive_droop_4ns_pct adaptive_droop_10ns_pct
print fallback_droop_pct fallback_droop_2ns_pct fallback_droop_4ns_pct fallback_droop_10ns_pct

let adaptive_probe_droop_pct = (pa1 - pa0)/pa0*100
let adaptive_probe_droop_2ns_pct = (pa2 - pa0)/pa0*100
let adaptive_probe_droop_4ns_pct = (pa4 - pa0)/pa0*100
let adaptive_probe_droop_10ns_pct = (pa10 - pa0)/pa0*100
let fallback_probe_droop_pct = (pf1 - pf0)/pf0*100
let fallback_probe_droop_2ns_pct = (pf2 - pf0)/pf0*100
let fallback_probe_droop_4ns_pct = (pf4 - pf0)/pf0*100
let fallback_probe_droop_10ns_pct = (pf10 - pf0)/pf0*100
let fine_droop_pct = (ff1 - ff0)/ff0*100
print adaptive_probe_droop_pct adaptive_probe_droop_2ns_pct adaptive_probe_droop_4ns_pct adaptive_probe_droop_10ns_pct
print fallback_probe_droop_pct fallback_probe_droop_2ns_pct fallback_probe_droop_4ns_pct fallback_probe_droop_10ns_pct
print fine_droop_pct

let vband_settle_adaptive_ns = (tsa - 400n)*1e9
let vband_settle_fallback_ns = (tsf - 400n)*1e9
let startup_adaptive_ns = (tua - ten)*1e9
let startup_fallback_ns = (tuf - ten)*1e9
print vband_settle_adaptive_ns vband_settle_fallback_ns startup_adaptive_ns startup_fallback_ns

let bias_supply_ua = ib1*1e6
let bias_power_uw = ib1*1e6*vd1
let off_supply_na = ioff*1e9
let off_vband_mv = (vdoff - vboff)*1000
let off_vfine_mv = (vdoff - vfoff)*1000
print bias_supply_ua bias_power_uw off_supply_na off_vband_mv off_vfine_mv
echo "done"
.endc

.end
