* Divider top frequency with real clock edges

.option method=trap wnflag=1
.csparam supply={vdd}

vsup vdd 0 {vdd}

* reset released from a kit buffer before the first clock edge
vrst rstsrc 0 pwl(0 0 0.3n 0 0.35n {vdd})
xrst rstsrc 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* ideal burst of clock pulses, shaped by two kit inverters
* inv_2 is about as strong as the clk_div driver in outbuf.
vclk src 0 pulse(0 {vdd} 1n 20p 20p 480p 1n 32)
xinv1 src 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
xinv2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xdut clk rst_n j3 j2 j1 j0 vdd 0 div8

* one kit cell input on each state bit
* j3 clocks the edge counters, the others reach synchroniser data pins.
vzero zero 0 0
xl3 j3 zero 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xl2 zero j2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xl1 zero j1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xl0 zero j0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* step the clock from 1.2 to 4.0 GHz, one burst of 32 cycles from 1 ns each
* The steps are 100 MHz up to 3 GHz and 200 MHz above, to stay near a CPU
* minute a corner. benches/div8_fmax.py checks every step's file afterwards.
save v(src) v(clk) v(rst_n) v(j0) v(j1) v(j2) v(j3) v(vdd)
compose freqs values 1.2e9 1.3e9 1.4e9 1.5e9 1.6e9 1.7e9 1.8e9 1.9e9 2.0e9 2.1e9 2.2e9 2.3e9
+ 2.4e9 2.5e9 2.6e9 2.7e9 2.8e9 2.9e9 3.0e9 3.2e9 3.4e9 3.6e9 3.8e9 4.0e9
let k = 0
while k < length(freqs)
  let period = 1/freqs[k]
  let width = period/2 - 20p
  let mhz = freqs[k]/1e6
  let tmax = period/50
  let tstop = 1n + 32*period + 0.5n
  echo "clocking the divider at $&mhz MHz"
  alter @vclk[pulse] = [ 0 $&supply 1n 20p 20p $&width $&period 32 ]
  tran $&tmax $&tstop 0 $&tmax
  wrdata step$&k v(src) v(clk) v(rst_n) v(j0) v(j1) v(j2) v(j3) v(vdd)
  let k = k + 1
end
.endc

.end
