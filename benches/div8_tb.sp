div8 testbench
* cells: div8

.param fclk=800e6
.param per={1/fclk}
.param edge={min(0.15*per, 60p)}

* supplies
Vdiv vdd_div 0 {vdd}
Vaux vdd_aux 0 {vdd}
Vsense sense 0 {vdd}

* clock through a real source impedance and a kit clock buffer
Vclk clk_src 0 pulse(0 {vdd} {0.25*per} {edge} {edge} {0.5*per-edge} {per})
Rclk clk_src clk_in 1k
Xclkbuf clk_in 0 0 vdd_aux vdd_aux clk sky130_fd_sc_hd__clkbuf_4

* reset from a kit cell, released away from a clock edge
Vrst rst_src 0 pwl(0 0 {2.6*per} 0 {2.6*per+50p} {vdd})
Xrstbuf rst_src 0 0 vdd_aux vdd_aux rst_n sky130_fd_sc_hd__buf_1

* divider under test
Xdut clk rst_n j3 j2 j1 j0 vdd_div 0 div8

* state loads, one kit input and a wire estimate each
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

* pick the corner's top frequency from its supply
op
let vs = v(sense)
set ftop = 1.4e9
if vs lt 1.75
  set ftop = 1.1e9
end
if vs gt 1.85
  set ftop = 1.7e9
end
let top_mhz = $ftop/1e6
echo "top_mhz = $&top_mhz"

* run the named points, then sweep upward for the highest working clock
set fmax = 0
set broken = 0
set top_done = 0
foreach f 125e6 250e6 800e6 $ftop 1.0e9 1.2e9 1.4e9 1.6e9 1.8e9 2.0e9 2.4e9 2.8e9 3.2e9 3.6e9 4.0e9
  alterparam fclk = $f
  reset
  let per = 1/$f
  let dt = per/100
  let tstop = 44.22*per
  echo "running the divider at $f Hz"
  tran $&dt $&tstop 0 $&dt
  linearize
  let per = 1/$f
  let dt = per/100
  let tstop = 44.22*per
  let vh = v(sense)[0]/2
  let ncyc = 44

  * sample each state just before the next rising clock edge
  let state = vector(ncyc)
  let expect = vector(ncyc)
  let k = 0
  while k lt ncyc
    let idx = floor(((k + 1.2)*per)/dt)
    let state[k] = 8*(v(j3)[idx] gt vh) + 4*(v(j2)[idx] gt vh) + 2*(v(j1)[idx] gt vh) + (v(j0)[idx] gt vh)
    let expect[k] = 0
    if k gt 2
      let bit3 = floor(expect[k-1]/8)
      let expect[k] = 2*expect[k-1] - 16*bit3 + 1 - bit3
    end
    let k = k + 1
  end

  * compare with the Johnson sequence from 0000
  let wrong = 0
  let flips_expected = 0
  let k = 0
  while k lt ncyc
    if state[k] ne expect[k]
      let wrong = wrong + 1
    end
    if k gt 0
      if expect[k] ne expect[k-1]
        let flips_expected = flips_expected + 1
      end
    end
    let k = k + 1
  end

  * count every crossing of the state bits, a glitch adds two
  let n = length(time)
  let flips = 0
  foreach bit j0 j1 j2 j3
    let above = v($bit) gt vh
    let flips = flips + mean(abs(above[1,n-1] - above[0,n-2]))*(n - 1)
  end
  let extra = flips - flips_expected
  let fail = (wrong + abs(extra)) gt 0
  let label = $f/1e6

  * print the named points
  if $f eq 125e6
    echo "wrong_states_125mhz = $&wrong"
    echo "extra_edges_125mhz = $&extra"
  end
  if $f eq 250e6
    echo "wrong_states_250mhz = $&wrong"
    echo "extra_edges_250mhz = $&extra"
  end
  if $f eq $ftop
    if $top_done eq 0
      set top_done = 1
      echo "wrong_states_top = $&wrong"
      echo "extra_edges_top = $&extra"
    end
  end
  if $f eq 800e6
    echo "wrong_states_800mhz = $&wrong"
    echo "extra_edges_800mhz = $&extra"

    * take the polarity of the first j3 change in the samples
    let first_rising = -1
    let k = 1
    while k lt ncyc
      if first_rising lt 0
        if floor(state[k]/8) ne floor(state[k-1]/8)
          let first_rising = floor(state[k]/8)
        end
      end
      let k = k + 1
    end
    echo "j3_first_edge_rising = $&first_rising"

    * count j3 rising edges and average the supply over the last 32 clocks
    let i1 = floor((tstop - 32*per)/dt)
    let i2 = i1 + 3200
    let rising3 = (v(j3)[i1+1,i2] gt vh)*(v(j3)[i1,i2-1] lt vh)
    let j3_mhz = mean(rising3)*3200/(32*per)/1e6
    let idd_ua = -mean(i(Vdiv)[i1,i2])*1e6
    let power_uw = idd_ua*v(sense)[0]
    echo "j3_freq_mhz = $&j3_mhz"
    echo "idd_800_ua = $&idd_ua"
    echo "power_800_uw = $&power_uw"
  end

  * keep the highest clock of the unbroken sweep
  if $f gt 0.99e9
    if fail
      set broken = 1
    end
    if $broken eq 0
      set fmax = "$&label"
    end
  end
  destroy all
end
echo "fmax_mhz = $fmax"
echo "sweep ends at 4000 MHz"
quit
.endc

.end
