* Output buffer, en falling at every phase of the ring
* cells: outbuf

.option method=trap

* The ring is an ideal 800 MHz differential sine from ground to 0.9 V, near
* the ring's swing at its 800 MHz code. clk_en is high from 1 ns, and en falls
* every 10.02 ns for 2 ns, so each fall comes 20 ps later in the ring period
* than the one before and 63 falls cover the whole period.

* supplies
vob vdd_ob 0 {vdd}
vaux vdd_aux 0 {vdd}

* ring
vp inp 0 sin(0.45 0.45 800meg 0 0 0)
vn inn 0 sin(0.45 0.45 800meg 0 0 180)

* enable and clock enable from kit buffers
vensrc ensrc 0 pulse({vdd} 0 5n 100p 100p 1.9n 10.02n)
xenbuf ensrc 0 0 vdd_aux vdd_aux en sky130_fd_sc_hd__buf_2
vcesrc cesrc 0 pwl(0 0 1n 0 1.1n {vdd})
xcebuf cesrc 0 0 vdd_aux vdd_aux clk_en sky130_fd_sc_hd__buf_1

* buffer under test, tile clock root and its wire
xdut inp inn en clk_en clk_out clk_div vdd_ob 0 outbuf
xroot clk_out 0 0 vdd_aux vdd_aux root_out sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f
cdiv clk_div 0 5f

.control
set num_threads=1
echo "running 63 falls of en against the ring"
save v(clk_out) v(en) v(clk_en) v(clk_div)
tran 10p 636n 0 10p
set wr_singlescale
set wr_vecnames
wrdata en_phase.wave v(clk_out) v(en) v(clk_en) v(clk_div)
echo "done"
.endc

.end
