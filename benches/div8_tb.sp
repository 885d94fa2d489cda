* Divider testbench

.option method=trap

* The ring core runs on the real bias chain (adaptive mode) and drives outbuf,
* whose clk_div clocks the divider. The ring starts at its top code (band 15,
* fine 63), rst_n is released at trst, and the code steps to band 5, fine 34
* (near 800 MHz) at tmid.
.param trst=140n
.param tmid=176n
.param tstop=206n

* supplies
vbias vddb 0 {vdd}
vring vddr 0 {vdd}
vob vdd_ob 0 {vdd}
vdiv vdd_div 0 {vdd}
vaux vdd_aux 0 {vdd}

* enable, reset and clk_en from kit buffers
vensrc ensrc 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
rensrc ensrc ena 1k
xenbuf ena 0 0 vdd_aux vdd_aux en sky130_fd_sc_hd__buf_2
vrst rstsrc 0 pwl(0 0 {trst} 0 {trst+0.1n} {vdd})
rrst rstsrc rsta 1k
xrstbuf rsta 0 0 vdd_aux vdd_aux rst_n sky130_fd_sc_hd__buf_1
xtie 0 0 vdd_aux vdd_aux hi lo sky130_fd_sc_hd__conb_1

* code drivers: top, then band 5 fine 34
vmid0 m0s 0 pwl(0 {vdd} {tmid} {vdd} {tmid+0.1n} 0)
rmid0 m0s m0a 1k
xmid0 m0a 0 0 vdd_aux vdd_aux m0 sky130_fd_sc_hd__buf_1

* bias chain and ring core, wired as in the analog top
xcgm en vcg vddb 0 bias_cgm
xadp en vad vddb 0 bias_adp
xsel hi vcg vad vband vfine vddb 0 bias_sel
cw1 vcg 0 10f $ wire estimate, as in the analog top
cw2 vad 0 10f $ wire estimate
cw3 vband 0 15f $ wire estimate
cw4 vfine 0 15f $ wire estimate
xring outp outn m0 hi m0 hi hi m0 m0 m0 hi m0 vband vfine en vddr 0 ringcore
cw5 outp 0 3f $ wire estimate, ring to buffer
cw6 outn 0 3f $ wire estimate

* output buffer, tile clock running into its load
xbuf outp outn en hi clk_out clk_div vdd_ob 0 outbuf
xroot clk_out 0 0 vdd_aux vdd_aux root_out sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f
cw7 clk_div 0 5f $ wire estimate, buffer to divider

* divider under test
xdut clk_div rst_n j3 j2 j1 j0 vdd_div 0 div8

* state loads: j3 clocks the two counters (one through an inverter), the rest
* go to the sampling flops
xl3a j3 lo 0 0 vdd_aux vdd_aux q3 sky130_fd_sc_hd__dfxtp_1
xl3b j3 0 0 vdd_aux vdd_aux j3b sky130_fd_sc_hd__inv_1
xl2 lo j2 0 0 vdd_aux vdd_aux q2 sky130_fd_sc_hd__dfxtp_1
xl1 lo j1 0 0 vdd_aux vdd_aux q1 sky130_fd_sc_hd__dfxtp_1
xl0 lo j0 0 0 vdd_aux vdd_aux q0 sky130_fd_sc_hd__dfxtp_1
cw8 j3 0 5f $ wire estimate
cw9 j2 0 5f $ wire estimate
cw10 j1 0 5f $ wire estimate
cw11 j0 0 5f $ wire estimate

.control
set num_threads=1
define total(x) mean(x)*length(x)
echo "running the ring, buffer and divider"
tran 10p 206n 0 10p
linearize
let dt = 10p
let n = length(time)
let vh = v(vdd_div)[0]/2
let t = time[0,n-2]

* clock rises and the state just before each
let e = v(clk_div)[0,n-2] - vh
let f = v(clk_div)[1,n-1] - vh
let rise = (e le 0)*(f gt 0)
let tclk = t + dt*(-e/(f - e + (rise eq 0)))
let state = 8*(v(j3) gt vh) + 4*(v(j2) gt vh) + 2*(v(j1) gt vh) + (v(j0) gt vh)

* checking windows: top code after reset, then the 800 MHz code
set names = ( top 800 )
set starts = ( 145e-9 180e-9 )
set stops = ( 175e-9 205e-9 )
foreach index 1 2
  set name = $names[$index]
  let ta = $starts[$index]
  let tb = $stops[$index]
  let win = (t ge ta)*(t lt tb)
  let nclk = total(rise*win)
  if nclk lt 8
    echo "error: no clock at the $name code"
  else
    let tfirst = vecmin(tclk*rise*win + 1*(1 - rise*win))
    let tlast = vecmax(tclk*rise*win)
    let per = (tlast - tfirst)/(nclk - 1)
    let freq_mhz = 1e-6/per

    * compare the state before each rise with the one before the next
    let p = floor(per/dt + 0.5)
    let m = n - p - 4
    let rs = rise[2,m+1]*win[2,m+1]
    let before = state[0,m-1]
    let after = state[p,p+m-1]
    let top = floor(before/8)
    let expect = 2*before - 16*top + 1 - top
    let wrong = total(rs*(after ne expect))

    * a bit that flips twice within two clock periods has glitched
    let q = floor(2*per/dt)
    let glitches = 0
    foreach bit j0 j1 j2 j3
      let g = v($bit)[0,n-2] - vh
      let h = v($bit)[1,n-1] - vh
      let edge = ((g le 0)*(h gt 0) + (g gt 0)*(h le 0))*win
      let cum = avg(edge)*(vector(n - 1) + 1)
      let glitches = glitches + total(edge[0,n-2-q]*((cum[q,n-2] - cum[0,n-2-q]) gt 0.5))
    end

    * count j3 edges against clocks
    let g = v(j3)[0,n-2] - vh
    let h = v(j3)[1,n-1] - vh
    let j3_edge = ((g le 0)*(h gt 0) + (g gt 0)*(h le 0))*win
    let nj = total(j3_edge)
    let ia = floor(tfirst/dt)
    let ib = floor(tlast/dt)
    let power_uw = -mean(i(vdiv)[ia,ib])*vh*2e6
    echo "clock_mhz_$name = $&freq_mhz"
    echo "clocks_checked_$name = $&nclk"
    echo "wrong_states_$name = $&wrong"
    echo "glitches_$name = $&glitches"
    echo "j3_edges_$name = $&nj"
    echo "div8_power_uw_$name = $&power_uw"
  end
end
echo "done"
.endc

.end
