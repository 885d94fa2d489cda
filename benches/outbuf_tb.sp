* Output buffer testbench

.option method=trap

* The ring core runs on the real bias chain (adaptive mode) and drives outbuf.
* The code steps through the top code (band 15, fine 63), a code near 800 MHz
* (band 5, fine 34) and the bottom code (band 0, fine 0) with clk_en high, then
* clk_en toggles through a kit buffer at the top code and at the 800 MHz code.
.param ttop=150n
.param tmid=172n
.param tlow=212n
.param tgate=295n
.param tstop=380n

* supplies
vbias vddb 0 {vdd}
vring vddr 0 {vdd}
vob vdd_ob 0 {vdd}
vdiv vdd_div 0 {vdd}
vaux vdd_aux 0 {vdd}

* enable and reset from kit buffers
vensrc ensrc 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
rensrc ensrc ena 1k
xenbuf ena 0 0 vdd_aux vdd_aux en sky130_fd_sc_hd__buf_2
vrst rstsrc 0 pwl(0 0 100n 0 100.1n {vdd})
rrst rstsrc rsta 1k
xrstbuf rsta 0 0 vdd_aux vdd_aux rst_n sky130_fd_sc_hd__buf_1

* clk_en high for the free-running windows, then toggling with a 16.3 ns period
vcesrc cesrc 0 pulse({vdd} 0 {tlow+12.15n} 100p 100p 8.05n 16.3n)
rcesrc cesrc cea 1k
xcebuf cea 0 0 vdd_aux vdd_aux clk_en sky130_fd_sc_hd__buf_1

* code drivers: top, then 800 MHz, then bottom, then top and 800 MHz for the gate
vb3 b3s 0 pwl(0 {vdd} {ttop} {vdd} {ttop+0.1n} 0 {tlow} 0 {tlow+0.1n} {vdd} {tgate} {vdd} {tgate+0.1n} 0)
vb2 b2s 0 pwl(0 {vdd} {tmid} {vdd} {tmid+0.1n} 0 {tlow} 0 {tlow+0.1n} {vdd})
vb1 b1s 0 pwl(0 {vdd} {ttop} {vdd} {ttop+0.1n} 0 {tlow} 0 {tlow+0.1n} {vdd} {tgate} {vdd} {tgate+0.1n} 0)
vb0 b0s 0 pwl(0 {vdd} {tmid} {vdd} {tmid+0.1n} 0 {tlow} 0 {tlow+0.1n} {vdd})
vf5 f5s 0 pwl(0 {vdd} {tmid} {vdd} {tmid+0.1n} 0 {tlow} 0 {tlow+0.1n} {vdd})
vf4 f4s 0 pwl(0 {vdd} {ttop} {vdd} {ttop+0.1n} 0 {tlow} 0 {tlow+0.1n} {vdd} {tgate} {vdd} {tgate+0.1n} 0)
vf3 f3s 0 pwl(0 {vdd} {ttop} {vdd} {ttop+0.1n} 0 {tlow} 0 {tlow+0.1n} {vdd} {tgate} {vdd} {tgate+0.1n} 0)
vf2 f2s 0 pwl(0 {vdd} {ttop} {vdd} {ttop+0.1n} 0 {tlow} 0 {tlow+0.1n} {vdd} {tgate} {vdd} {tgate+0.1n} 0)
vf1 f1s 0 pwl(0 {vdd} {tmid} {vdd} {tmid+0.1n} 0 {tlow} 0 {tlow+0.1n} {vdd})
vf0 f0s 0 pwl(0 {vdd} {ttop} {vdd} {ttop+0.1n} 0 {tlow} 0 {tlow+0.1n} {vdd} {tgate} {vdd} {tgate+0.1n} 0)
xdb3 b3s 0 0 vdd_aux vdd_aux b3 sky130_fd_sc_hd__buf_1
xdb2 b2s 0 0 vdd_aux vdd_aux b2 sky130_fd_sc_hd__buf_1
xdb1 b1s 0 0 vdd_aux vdd_aux b1 sky130_fd_sc_hd__buf_1
xdb0 b0s 0 0 vdd_aux vdd_aux b0 sky130_fd_sc_hd__buf_1
xdf5 f5s 0 0 vdd_aux vdd_aux f5 sky130_fd_sc_hd__buf_1
xdf4 f4s 0 0 vdd_aux vdd_aux f4 sky130_fd_sc_hd__buf_1
xdf3 f3s 0 0 vdd_aux vdd_aux f3 sky130_fd_sc_hd__buf_1
xdf2 f2s 0 0 vdd_aux vdd_aux f2 sky130_fd_sc_hd__buf_1
xdf1 f1s 0 0 vdd_aux vdd_aux f1 sky130_fd_sc_hd__buf_1
xdf0 f0s 0 0 vdd_aux vdd_aux f0 sky130_fd_sc_hd__buf_1

* bias chain and ring core, wired as in the analog top
xtie 0 0 vdd_aux vdd_aux hi lo sky130_fd_sc_hd__conb_1
xcgm en vcg vddb 0 bias_cgm
xadp en vad vddb 0 bias_adp
xsel hi vcg vad vband vfine vddb 0 bias_sel
cw1 vcg 0 10f $ wire estimate, as in the analog top
cw2 vad 0 10f $ wire estimate
cw3 vband 0 15f $ wire estimate
cw4 vfine 0 15f $ wire estimate
xring outp outn b3 b2 b1 b0 f5 f4 f3 f2 f1 f0 vband vfine en vddr 0 ringcore
cw5 outp 0 3f $ wire estimate, ring to buffer
cw6 outn 0 3f $ wire estimate

* buffer under test
xdut outp outn en clk_en clk_out clk_div vdd_ob 0 outbuf

* tile clock root and its wire
xroot clk_out 0 0 vdd_aux vdd_aux root_out sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f

* divider on clk_div, its state bits into kit inputs
cw7 clk_div 0 5f $ wire estimate, buffer to divider
xdiv clk_div rst_n j3 j2 j1 j0 vdd_div 0 div8
xl0 j0 0 0 vdd_aux vdd_aux nc0 sky130_fd_sc_hd__inv_1
xl1 j1 0 0 vdd_aux vdd_aux nc1 sky130_fd_sc_hd__inv_1
xl2 j2 0 0 vdd_aux vdd_aux nc2 sky130_fd_sc_hd__inv_1
xl3 j3 0 0 vdd_aux vdd_aux nc3 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
define total(x) mean(x)*length(x)
echo "running the ring into the buffer"
tran 10p 380n 0 10p
linearize
let dt = 10p
let n = length(time)
let k = vector(n)
let vdd0 = v(vdd_ob)[0]
let vh = vdd0/2
let t = time[0,n-2]

* crossings at half supply, interpolated
let a = v(clk_out)[0,n-2] - vh
let b = v(clk_out)[1,n-1] - vh
let out_rise = (a le 0)*(b gt 0)
let out_fall = (a gt 0)*(b le 0)
let tout = t + dt*(-a/(b - a + ((out_rise + out_fall) eq 0)))
let above = (a gt 0)*(b gt 0) + (out_rise + out_fall)*(a*(a gt 0) + b*(b gt 0))/abs(b - a + ((out_rise + out_fall) eq 0))
let c = v(outp)[0,n-2] - v(outn)[0,n-2]
let d = v(outp)[1,n-1] - v(outn)[1,n-1]
let in_rise = (c le 0)*(d gt 0)
let tin = t + dt*(-c/(d - c + ((in_rise) eq 0)))
let e = v(clk_div)[0,n-2] - vh
let f = v(clk_div)[1,n-1] - vh
let div_rise = (e le 0)*(f gt 0)
let g = v(j3)[0,n-2] - vh
let h = v(j3)[1,n-1] - vh
let j3_edge = ((g le 0)*(h gt 0) + (g gt 0)*(h le 0))
let tj3 = t + dt*(-g/(h - g + (j3_edge eq 0)))

* free-running windows, 5 ns after each code change
set names = ( top 800 bottom )
set starts = ( 135e-9 155e-9 177e-9 )
set stops = ( 150e-9 172e-9 212e-9 )
foreach index 1 2 3
  set name = $names[$index]
  let ta = $starts[$index]
  let tb = $stops[$index]
  let win = (t ge ta)*(t lt tb)
  let nin = total(in_rise*win)
  let nout = total(out_rise*win)
  if nin lt 8
    echo "error: the ring does not run at the $name code"
  else
    let tfirst = vecmin(tin*in_rise*win + 1*(1 - in_rise*win))
    let tlast = vecmax(tin*in_rise*win)
    let per = (tlast - tfirst)/(nin - 1)
    let freq_mhz = 1e-6/per
    let whole = (t ge tfirst)*(t lt tlast)
    let duty = total(above*whole)/total(whole)*100

    * delay from the ring crossing to the clk_out rise, modulo the period
    * Fold the crossings onto the first one from half a period either side, so
    * the last crossing of the window doesn't wrap to the far end.
    let phase_in = total(in_rise*whole*(tin - per*floor((tin - tfirst + per/2)/per)))/total(in_rise*whole)
    let rel = tout - phase_in - per*floor((tout - phase_in)/per)
    let delay_ps = total(out_rise*whole*rel)/total(out_rise*whole)*1e12

    * pulses against ring cycles, divider ratio and swing
    let missing = total(in_rise*whole) - total(out_rise*whole)
    let nj = total(j3_edge*win)
    let ratio = 0
    if nj gt 1
      let tj_first = vecmin(tj3*j3_edge*win + 1*(1 - j3_edge*win))
      let tj_last = vecmax(tj3*j3_edge*win)
      let ratio = 2*total(div_rise*(t ge tj_first)*(t lt tj_last))/(nj - 1)
    end
    let ia = floor(tfirst/dt)
    let ib = floor(tlast/dt)
    let swing_high = vecmax(v(outp)[ia,ib])
    let swing_low = vecmin(v(outp)[ia,ib])
    let idd = -mean(i(vob)[ia,ib])
    let power_uw = idd*vdd0*1e6
    echo "ring_freq_mhz_$name = $&freq_mhz"
    echo "duty_pct_$name = $&duty"
    echo "delay_ps_$name = $&delay_ps"
    echo "missing_pulses_$name = $&missing"
    echo "div_ratio_$name = $&ratio"
    echo "ring_high_v_$name = $&swing_high"
    echo "ring_low_v_$name = $&swing_low"
    echo "outbuf_power_uw_$name = $&power_uw"
  end
end

* gate windows: runts, edges while disabled and latencies
let ce = v(clk_en)[0,n-2] - vh
let cf = v(clk_en)[1,n-1] - vh
let en_rise = (ce le 0)*(cf gt 0)
let en_fall = (ce gt 0)*(cf le 0)
let ten = t + dt*(-ce/(cf - ce + ((en_rise + en_fall) eq 0)))
set names = ( top 800 )
set starts = ( 213e-9 297e-9 )
set stops = ( 294e-9 379e-9 )
foreach index 1 2
  set name = $names[$index]
  let ta = $starts[$index]
  let tb = $stops[$index]
  let win = (t ge ta)*(t lt tb)
  let nin = total(in_rise*win)
  if nin lt 8
    echo "error: the ring does not run in the $name gate window"
  else
    let tfirst = vecmin(tin*in_rise*win + 1*(1 - in_rise*win))
    let tlast = vecmax(tin*in_rise*win)
    let per = (tlast - tfirst)/(nin - 1)

    * a runt is a high or low pulse shorter than 40% of the period
    let m = floor(0.4*per/dt)
    let cum_rise = avg(out_rise*win)*(k[0,n-2] + 1)
    let cum_fall = avg(out_fall*win)*(k[0,n-2] + 1)
    let short_high = out_rise[0,n-2-m]*win[0,n-2-m]*((cum_fall[m,n-2] - cum_fall[0,n-2-m]) gt 0.5)
    let short_low = out_fall[0,n-2-m]*win[0,n-2-m]*((cum_rise[m,n-2] - cum_rise[0,n-2-m]) gt 0.5)
    let runts = total(short_high) + total(short_low)

    * walk the enable edges of the window
    let lat_on_min = 100
    let lat_on_max = 0
    let lat_off_max = 0
    let edges_off = 0
    let toggles = 0
    let tcur = ta
    while tcur lt tb
      let after = (t gt tcur)*(t lt tb)
      let t_off = vecmin(ten*en_fall*after + 1*(1 - en_fall*after))
      let t_on = vecmin(ten*en_rise*(t gt t_off)*(t lt tb) + 1*(1 - en_rise*(t gt t_off)*(t lt tb)))
      if t_on gt tb
        let tcur = tb
      else
        let last = vecmax(tout*out_fall*(tout gt t_off)*(tout lt t_on))
        let lat = (last - t_off)/per
        if lat gt lat_off_max
          let lat_off_max = lat
        end
        let edges_off = edges_off + total((out_rise + out_fall)*(tout gt t_off + 5*per)*(tout lt t_on))
        let first = vecmin(tout*out_rise*(tout gt t_on) + 1*(1 - out_rise*(tout gt t_on)))
        let lat = (first - t_on)/per
        if lat lt lat_on_min
          let lat_on_min = lat
        end
        if lat gt lat_on_max
          let lat_on_max = lat
        end
        let toggles = toggles + 1
        let tcur = t_on
      end
    end
    echo "enable_toggles_$name = $&toggles"
    echo "runt_pulses_$name = $&runts"
    echo "edges_while_disabled_$name = $&edges_off"
    echo "enable_latency_min_cycles_$name = $&lat_on_min"
    echo "enable_latency_max_cycles_$name = $&lat_on_max"
    echo "disable_latency_max_cycles_$name = $&lat_off_max"
  end
end
echo "done"
.endc

.end
