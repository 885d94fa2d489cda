* Supply rise sense, runs that must not trip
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
* runs that must not trip, with the held sample watched for drift
* Each run counts only if its transient reached the end, so a run that stops
* early fails the bench instead of passing as no trip.
set trips = 0
set runs = 0
alter @varmu[pwl] = [ 0 0 50n 0 50.1n 1 ]
alter @venu[pwl] = [ 0 1 1 1 ]

echo "running a constant supply for 10 us armed"
alter @vdelta[pwl] = [ 0 0 1 0 ]
tran 1n 10.2u 0 2n
if vecmax(time) ge 10.2e-6
  let count = $runs + 1
  set runs = "$&count"
  if vecmax(v(rise)) gt v(vdd)[0]/2
    echo "rise set with a constant supply"
    let count = $trips + 1
    set trips = "$&count"
  end
  meas tran held_start find v(xdut.held) at=150n
  meas tran held_end find v(xdut.held) at=10.15u
  let drift = (held_end - held_start)*1000
  set drift_held = "$&drift"
  echo "drift with the supply at the sample: $drift_held mV in 10 us"
end
destroy all

echo "running a 90 mV droop over 1 ns, held 10 us"
alter @vdelta[pwl] = [ 0 0 200n 0 201n -90m ]
tran 1n 10.35u 0 2n
if vecmax(time) ge 10.35e-6
  let count = $runs + 1
  set runs = "$&count"
  if vecmax(v(rise)) gt v(vdd)[0]/2
    echo "rise set in the 1 ns droop"
    let count = $trips + 1
    set trips = "$&count"
  end
  meas tran held_start find v(xdut.held) at=300n
  meas tran held_end find v(xdut.held) at=10.3u
  let drift = (held_end - held_start)*1000
  set drift_droop = "$&drift"
  echo "drift with the supply 90 mV below the sample: $drift_droop mV in 10 us"
end
destroy all

echo "running a 90 mV droop over 1 us"
alter @vdelta[pwl] = [ 0 0 200n 0 1200n -90m ]
tran 1n 2.1u 0 1n
if vecmax(time) ge 2.1e-6
  let count = $runs + 1
  set runs = "$&count"
  if vecmax(v(rise)) gt v(vdd)[0]/2
    echo "rise set in the 1 us droop"
    let count = $trips + 1
    set trips = "$&count"
  end
end
destroy all

* 31 steps a ripple cycle
echo "running 10 mV peak-to-peak ripple at 800 MHz"
alter @vdelta[pwl] = [ 0 0 1 0 ]
alter @vripple[sin] = [ 0 5m 800meg ]
tran 40p 2.1u 0 40p
if vecmax(time) ge 2.1e-6
  let count = $runs + 1
  set runs = "$&count"
  if vecmax(v(rise)) gt v(vdd)[0]/2
    echo "rise set with ripple"
    let count = $trips + 1
    set trips = "$&count"
  end
end
destroy all

* report the trips and the worse drift, signed, only if every run finished
if $runs eq 4
  echo "false_trips = $trips"
  let held = $drift_held
  let droop = $drift_droop
  let drift_mv_per_10us = held
  if abs(droop) gt abs(held)
    let drift_mv_per_10us = droop
  end
  echo "drift_mv_per_10us = $&drift_mv_per_10us"
else
  echo "error: only $runs of the 4 no-trip runs finished"
  set failed = 1
end
if $failed eq 1
  echo "error: the bench failed"
end
echo "done"
.endc

.end
