outbuf testbench
* cells: outbuf div8

.param fring=800e6
.param per={1/fring}
.param vlo=0.2
.param vhi=0.9
.param toggle=0
.param pen={(16 + 3/16)*per}
.param ten0={8.03*per}

* supplies
Vob vdd_ob 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vaux vdd_aux 0 {vdd}
Vsense sense 0 {vdd}

* ring stand-in, complementary with quarter-period edges, 2 kOhm source impedance
Vinp inp_src 0 pulse({vlo} {vhi} {0.1*per} {0.25*per} {0.25*per} {0.25*per} {per})
Vinn inn_src 0 pulse({vhi} {vlo} {0.1*per} {0.25*per} {0.25*per} {0.25*per} {per})
Rinp inp_src inp 2k
Rinn inn_src inn 2k

* enable from a kit cell, walking through the ring phase in steps of 3/16 of a period
Ven en_src 0 pulse({vdd*(1 - toggle)} {vdd} {ten0} 200p 200p {0.5*pen - 200p} {pen})
Xenbuf en_src 0 0 vdd_aux vdd_aux clk_en sky130_fd_sc_hd__buf_1

* buffer under test
Xdut inp inn clk_en clk_out clk_div vdd_ob 0 outbuf

* tile clock root and its wire
Xroot clk_out 0 0 vdd_aux vdd_aux root_out sky130_fd_sc_hd__clkbuf_16
Cwire clk_out 0 100f

* divider as the clk_div load, out of reset from the start
Vrst rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
Xrstbuf rst_src 0 0 vdd_aux vdd_aux rst_n sky130_fd_sc_hd__buf_1
Xdiv clk_div rst_n j3 j2 j1 j0 vdd_div 0 div8
Xl0 j0 0 0 vdd_aux vdd_aux nc0 sky130_fd_sc_hd__inv_1
Xl1 j1 0 0 vdd_aux vdd_aux nc1 sky130_fd_sc_hd__inv_1
Xl2 j2 0 0 vdd_aux vdd_aux nc2 sky130_fd_sc_hd__inv_1
Xl3 j3 0 0 vdd_aux vdd_aux nc3 sky130_fd_sc_hd__inv_1
Cw0 j0 0 5f
Cw1 j1 0 5f
Cw2 j2 0 5f
Cw3 j3 0 5f

.control
set num_threads=1
set noaskquit
option noinit
op
let vs = v(sense)
set vsup = "$&vs"
set flist = ( 300e6 800e6 1.4e9 )
if vs gt 1.85
  set flist = ( 300e6 800e6 1.4e9 1.7e9 )
end

* free-running clock at each input level corner, and at the ring maximum of ff_cold
foreach f $flist
  set duty_min = 100
  set duty_max = 0
  set delay_max = 0
  set cin_max = 0
  set idd_max = 0
  foreach lo 0 0.2
    foreach hi 0.9 $vsup
      alterparam fring = $f
      alterparam vlo = $lo
      alterparam vhi = $hi
      alterparam toggle = 0
      reset
      let per = 1/$f
      let dt = per/200
      let tstop = 24*per
      tran $&dt $&tstop 0 $&dt
      linearize
      let per = 1/$f
      let dt = per/200
      let n = length(time)
      let vh = v(sense)[0]/2
      let t = time[0,n-2]

      * clk_out and input crossings with linear interpolation
      let a = v(clk_out)[0,n-2] - vh
      let b = v(clk_out)[1,n-1] - vh
      let rise = (a le 0)*(b gt 0)
      let fall = (a gt 0)*(b le 0)
      let frac = -a/(b - a + ((rise + fall) eq 0))
      let tc = t + dt*frac
      let d = v(inp)[0,n-2] - v(inn)[0,n-2]
      let e = v(inp)[1,n-1] - v(inn)[1,n-1]
      let in_rise = (d le 0)*(e gt 0)
      let in_fall = (d gt 0)*(e le 0)
      let tin = t + dt*(-d/(e - d + ((in_rise + in_fall) eq 0)))

      * keep the last 16 periods
      let win = time[0,n-2] gt 8*per
      let rise = rise*win
      let fall = fall*win
      let in_rise = in_rise*win
      let in_fall = in_fall*win
      let nr = mean(rise)*(n - 1)
      let nir = mean(in_rise)*(n - 1)

      * delay from the input crossing, taken modulo the period
      let phase = tin - per*floor(tin/per)
      let tin_r = mean(in_rise*phase)*(n - 1)/nir
      let tin_f = mean(in_fall*phase)*(n - 1)/nir
      let rel_r = tc - tin_r - per*floor((tc - tin_r)/per)
      let rel_f = tc - tin_f - per*floor((tc - tin_f)/per)
      let delay_r = mean(rise*rel_r)*(n - 1)/nr*1e12
      let delay_f = mean(fall*rel_f)*(n - 1)/nr*1e12

      * duty cycle as the share of time above half supply
      let above = (a gt 0)*(b gt 0) + (rise + fall)*(a*(a gt 0) + b*(b gt 0))/abs(b - a + ((rise + fall) eq 0))
      let duty = mean(above*win)/mean(win)*100

      * input charge per rising edge over the swing
      let i1 = floor(12.1*per/dt)
      let i2 = i1 + 100
      let cin_p = abs(mean(i(Vinp)[i1,i2]))*0.5*per/($hi - $lo)*1e15
      let cin_n = abs(mean(i(Vinn)[i1+100,i2+100]))*0.5*per/($hi - $lo)*1e15
      let cin = cin_p
      if cin_n gt cin_p
        let cin = cin_n
      end

      * supply current over the last 16 periods
      let idd = -mean(i(Vob)[1600,n-1])*1e6
      echo "ring stand-in $lo to $hi V at $f Hz: delay $&delay_r ps rising, $&delay_f ps falling, duty $&duty %, input $&cin fF, supply $&idd uA"

      * keep the worst of the level corners
      let delay = delay_r
      if delay_f gt delay_r
        let delay = delay_f
      end
      if duty lt $duty_min
        set duty_min = "$&duty"
      end
      if duty gt $duty_max
        set duty_max = "$&duty"
      end
      if delay gt $delay_max
        set delay_max = "$&delay"
      end
      if cin gt $cin_max
        set cin_max = "$&cin"
      end
      if idd gt $idd_max
        set idd_max = "$&idd"
      end
      destroy all
    end
  end
  let label = $f/1e6
  set mhz = "$&label"
  echo "worst of the level corners at $mhz MHz"
  echo "duty_min_pct_$mhz = $duty_min"
  echo "duty_max_pct_$mhz = $duty_max"
  echo "delay_max_ps_$mhz = $delay_max"
  echo "cin_max_ff_$mhz = $cin_max"
  echo "idd_max_ua_$mhz = $idd_max"
  let power = $idd_max*$vsup
  echo "power_max_uw_$mhz = $&power"
end

* gate the clock with the enable walking through the ring phase
foreach f 300e6 800e6 1.4e9
  alterparam fring = $f
  alterparam vlo = 0.2
  alterparam vhi = 0.9
  alterparam toggle = 1
  reset
  let per = 1/$f
  let dt = per/100
  let pen = (16 + 3/16)*per
  let ten0 = 8.03*per
  let tstop = ten0 + 16*pen
  echo "gating the clock at $f Hz"
  tran $&dt $&tstop 0 $&dt
  linearize
  let per = 1/$f
  let dt = per/100
  let pen = (16 + 3/16)*per
  let ten0 = 8.03*per
  let n = length(time)
  let vdd = v(sense)[0]
  let vh = vdd/2
  let t = time[0,n-2]
  let settled = t gt 4*per

  * clk_out crossings at half supply
  let a = v(clk_out)[0,n-2] - vh
  let b = v(clk_out)[1,n-1] - vh
  let rise = (a le 0)*(b gt 0)*settled
  let fall = (a gt 0)*(b le 0)*settled
  let tc = t + dt*(-a/(b - a + ((rise + fall) eq 0)))

  * a partial pulse crosses 20 % or 80 % of the supply a different number of times
  let r20 = mean((v(clk_out)[0,n-2] le 0.2*vdd)*(v(clk_out)[1,n-1] gt 0.2*vdd)*settled)*(n - 1)
  let r80 = mean((v(clk_out)[0,n-2] le 0.8*vdd)*(v(clk_out)[1,n-1] gt 0.8*vdd)*settled)*(n - 1)
  let r50 = mean(rise)*(n - 1)
  let partial = abs(r20 - r50) + abs(r80 - r50)

  * a runt is a high or low pulse narrower than 40 % of the period
  let m = 40
  let k = vector(n - 1)
  let cum_rise = avg(rise)*(k + 1)
  let cum_fall = avg(fall)*(k + 1)
  let short_high = rise[0,n-2-m]*((cum_fall[m,n-2] - cum_fall[0,n-2-m]) gt 0.5)
  let short_low = fall[0,n-2-m]*((cum_rise[m,n-2] - cum_rise[0,n-2-m]) gt 0.5)
  let runts = mean(short_high + short_low)*(n - 1 - m) + partial

  * enable crossings
  let c = v(clk_en)[0,n-2] - vh
  let d = v(clk_en)[1,n-1] - vh
  let en_rise = (c le 0)*(d gt 0)
  let en_fall = (c gt 0)*(d le 0)
  let ten = t + dt*(-c/(d - c + ((en_rise + en_fall) eq 0)))

  * latency of each enable edge and the edges left while disabled
  let lat_on_min = 100
  let lat_on_max = 0
  let lat_off_max = 0
  let edges_off = 0
  let j = 0
  while j lt 16
    let start = ten0 + j*pen
    let mask = (t gt start - per)*(t lt start + 0.5*pen)
    let t_on = vecmin(ten*en_rise*mask + (1 - en_rise*mask))
    let first = vecmin(tc*rise*(tc gt t_on) + (1 - rise*(tc gt t_on)))
    let lat = (first - t_on)/per
    if lat lt lat_on_min
      let lat_on_min = lat
    end
    if lat gt lat_on_max
      let lat_on_max = lat
    end
    let mask = (t gt start + 0.5*pen - per)*(t lt start + pen)
    let t_off = vecmin(ten*en_fall*mask + (1 - en_fall*mask))
    let next_on = start + pen
    let last = vecmax(tc*fall*(tc gt t_off)*(tc lt next_on))
    let lat = (last - t_off)/per
    if lat gt lat_off_max
      let lat_off_max = lat
    end
    let off = (tc gt t_off + 5*per)*(tc lt next_on)
    let edges_off = edges_off + mean((rise + fall)*off)*(n - 1)
    let j = j + 1
  end

  * print the gate figures
  let label = $f/1e6
  set mhz = "$&label"
  echo "runt_pulses_$mhz = $&runts"
  echo "edges_while_disabled_$mhz = $&edges_off"
  echo "enable_latency_min_cycles_$mhz = $&lat_on_min"
  echo "enable_latency_max_cycles_$mhz = $&lat_on_max"
  echo "disable_latency_max_cycles_$mhz = $&lat_off_max"
  destroy all
end
quit
.endc

.end
