* Supply rise sense testbench
* cells: vsense

.option method=trap

* supply of the sense: base, a stepped offset and the ring's ripple in series
vbase vb0 0 {vdd}
vdelta vb1 vb0 pwl(0 0 100n 0 400n 6m 800n 6m 840n 24m 1250n 24m 1250.1n 44m)
vripple vdd vb1 sin(0 0 800meg)

* control inputs as fractions of the supply, through kit buffers on their own supply
vaux vdd_aux 0 {vdd}
venu en_unit 0 pwl(0 1 1400n 1 1400.1n 0)
varmu arm_unit 0 pwl(0 0 50n 0 50.1n 1 450n 1 450.1n 0 750n 0 750.1n 1 900n 1 900.1n 0 1200n 0 1200.1n 1 1350n 1 1350.1n 0)
vceu ce_unit 0 1
een ensrc 0 en_unit 0 {vdd}
earm armsrc 0 arm_unit 0 {vdd}
ece cesrc 0 ce_unit 0 {vdd}
xenbuf ensrc 0 0 vdd_aux vdd_aux en sky130_fd_sc_hd__buf_2
xarmbuf armsrc 0 0 vdd_aux vdd_aux arm sky130_fd_sc_hd__buf_2
xcebuf cesrc 0 0 vdd_aux vdd_aux clk_en sky130_fd_sc_hd__buf_2

* block under test, each output into one kit buffer input
xdut en arm clk_en rise gate vdd 0 vsense
xrisebuf rise 0 0 vdd_aux vdd_aux rise_out sky130_fd_sc_hd__buf_2
xgatebuf gate 0 0 vdd_aux vdd_aux gate_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set failed = 0
define total(x) mean(x)*length(x)

echo "running the threshold, delay and step sequence"
tran 10p 1550n 0 50p
set finished = 0
if vecmax(time) ge 1.55e-6
  set finished = 1
end
if $finished eq 0
  echo "error: the threshold sequence stopped early"
  set failed = 1
end
linearize
let n = length(time)
let dt = 1e-11
let t = time[0,n-2]
let vh = v(vdd)[0]/2

* rise and gate crossings at half the base supply
let ra = v(rise)[0,n-2] - vh
let rb = v(rise)[1,n-1] - vh
let rise_up = (ra le 0)*(rb gt 0)
let t_rise = t + dt*(-ra/(rb - ra + (rise_up eq 0)))
let ga = v(gate)[0,n-2] - vh
let gb = v(gate)[1,n-1] - vh
let gate_down = (ga gt 0)*(gb le 0)
let t_gate = t + dt*(-ga/(gb - ga + (gate_down eq 0)))

* hold tracking: time for the sample to come within 1 mV of a supply 24 mV above it
let behind = (v(vdd) - v(xdut.held))*(time gt 900.1e-9)*(time lt 1200e-9)
let settled = (behind lt 1e-3)*(time gt 900.1e-9)*(time lt 1200e-9)
if total(settled) lt 1
  echo "error: the sample does not follow the supply while arm is low"
  set failed = 1
else
  let track_ns = (vecmin(time*settled + 1*(1 - settled)) - 900.05e-9)*1e9
  echo "track_ns = $&track_ns"
end

* every trip must come inside its own window
let early = total(rise_up*(t lt 100e-9)) + total(rise_up*(t gt 450e-9)*(t lt 800e-9)) + total(rise_up*(t gt 900e-9)*(t lt 1250e-9))
if early gt 0
  echo "error: rise set outside a test window"
  set failed = 1
end

* threshold: supply rise over the sample at the trip on the slow ramp
let win = rise_up*(t gt 100e-9)*(t lt 450e-9)
if total(win) ne 1
  echo "error: rise did not set exactly once on the slow ramp"
  set failed = 1
else
  let i1 = floor(vecmax(t_rise*win)/dt)
  let sample = v(vdd)[floor(49e-9/dt)]
  let vth_mv = (v(vdd)[i1] - sample)*1000
  echo "vth_mv = $&vth_mv"
end

* filter lag: growth of the drop across the filter during the fast ramp
let drop = v(vdd) - v(xdut.supply_filtered)
let lag_ns = (drop[floor(835e-9/dt)] - drop[floor(799e-9/dt)])/0.45e6*1e9
echo "lag_ns = $&lag_ns"

* delay on the fast ramp, from the filtered crossing of sample plus vth_mv
let win = gate_down*(t gt 800e-9)*(t lt 900e-9)
if total(win) ne 1
  echo "error: gate did not fall exactly once on the fast ramp"
  set failed = 1
else
  if $failed eq 0
    let t_reach = 800e-9 + vth_mv*1e-3/0.45e6
    let delay_ns = (vecmax(t_gate*win) - t_reach)*1e9 - lag_ns
    echo "delay_ns = $&delay_ns"
  end
end

* delay after a 20 mV step, filter included, from the step's midpoint
let win = gate_down*(t gt 1250e-9)*(t lt 1350e-9)
if total(win) ne 1
  echo "error: gate did not fall exactly once after the step"
  set failed = 1
else
  let delay_step_ns = (vecmax(t_gate*win) - 1250.05e-9)*1e9
  echo "delay_step_ns = $&delay_step_ns"
end

* supply current, armed and with en low
let idd = -i(vbase)
let supply_ua = mean(idd[floor(60e-9/dt),floor(90e-9/dt)])*1e6
let off_ua = mean(idd[floor(1500e-9/dt),floor(1550e-9/dt)])*1e6
echo "supply_ua = $&supply_ua"
echo "off_ua = $&off_ua"
if $failed eq 1
  echo "error: the bench failed"
end
echo "done"
.endc

.end
