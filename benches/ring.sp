* Ring core top frequency into the output buffer

.option method=trap wnflag=1
.include $ROOT/ip/outbuf.sp
.include $ROOT/ip/div8.sp

* supplies and controls
vsup vdd 0 {vdd}
ven en 0 {vdd}
vcode code 0 {vdd}
vclken clk_en 0 {vdd}
vrst rst_n 0 {vdd}

* band bias: the four-unit diode of bias_cgm at 20 uA a unit
xdband vband vband vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
iband vband 0 80u

* fine cascode bias: the diode of bias_sel on a quarter band unit
xdfine vfine vfine 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ifine vdd vfine 5u

* core at band 15, fine 63
xcore outp outn code code code code code code code code code code vband vfine en vdd 0 ringcore

* kick the ring off its balanced operating point
ikick outp 0 pulse(0 200u 0 20p 20p 200p 1)

* output buffer with the divider and the tile clock load
xbuf outp outn en clk_en clk_out clk_div vdd 0 outbuf
xdiv clk_div rst_n j3 j2 j1 j0 vdd 0 div8
xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f

.control
set num_threads=1
echo "running band 15 fine 63 into the buffer"
tran 10p 60n 0 10p
let vdiff = v(outp) - v(outn)
meas tran tper trig vdiff val=0 rise=10 targ vdiff val=0 rise=30
meas tran swing pp v(outp) from=20n to=60n
if swing < 0.3
  echo "error: the ring swings only $&swing V"
else
  let fmax_mhz = 20/tper/1e6
  print fmax_mhz
end
.endc

.end
