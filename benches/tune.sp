* Ring-and-bias tuning points, codes from kit drivers

* Codes, mode and IP supply, one segment a point
* SOURCES

* Logic supply, enable and reset
* en is high from the start, so the operating point already holds both biases
* settled and no start-up transient is spent. The held ring nodes below kick
* the ring out of its balanced operating point when the transient starts.
vdig vdd_dig 0 {vdd}
ven sen 0 {vdd}
vclken sclken 0 {vdd}
vrst srst 0 pwl(0 0 1n 0 1.1n {vdd})

* The supply sense stays disarmed, so the gate follows clk_en
varm sarm 0 0

* Kit drivers
xdb3 sb3 0 0 vdd_dig vdd_dig band3 sky130_fd_sc_hd__buf_2
xdb2 sb2 0 0 vdd_dig vdd_dig band2 sky130_fd_sc_hd__buf_2
xdb1 sb1 0 0 vdd_dig vdd_dig band1 sky130_fd_sc_hd__buf_2
xdb0 sb0 0 0 vdd_dig vdd_dig band0 sky130_fd_sc_hd__buf_2
xdf5 sf5 0 0 vdd_dig vdd_dig fine5 sky130_fd_sc_hd__buf_2
xdf4 sf4 0 0 vdd_dig vdd_dig fine4 sky130_fd_sc_hd__buf_2
xdf3 sf3 0 0 vdd_dig vdd_dig fine3 sky130_fd_sc_hd__buf_2
xdf2 sf2 0 0 vdd_dig vdd_dig fine2 sky130_fd_sc_hd__buf_2
xdf1 sf1 0 0 vdd_dig vdd_dig fine1 sky130_fd_sc_hd__buf_2
xdf0 sf0 0 0 vdd_dig vdd_dig fine0 sky130_fd_sc_hd__buf_2
xdmode smode 0 0 vdd_dig vdd_dig mode sky130_fd_sc_hd__buf_2
xden sen 0 0 vdd_dig vdd_dig en sky130_fd_sc_hd__buf_2
xdclken sclken 0 0 vdd_dig vdd_dig clk_en sky130_fd_sc_hd__buf_2
xdrst srst 0 0 vdd_dig vdd_dig rst_n sky130_fd_sc_hd__buf_2
xdarm sarm 0 0 vdd_dig vdd_dig sense_arm sky130_fd_sc_hd__buf_2

* IP and its loads
xip band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0 mode en clk_en rst_n
+ clk_out j3 j2 j1 j0 sense_arm sense_rise vdd_ip 0 valtic_analog
xload clk_out 0 0 vdd_dig vdd_dig clk_load sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f
xj3 j3 0 0 vdd_dig vdd_dig nj3 sky130_fd_sc_hd__inv_1
xj2 j2 0 0 vdd_dig vdd_dig nj2 sky130_fd_sc_hd__inv_1
xj1 j1 0 0 vdd_dig vdd_dig nj1 sky130_fd_sc_hd__inv_1
xj0 j0 0 0 vdd_dig vdd_dig nj0 sky130_fd_sc_hd__inv_1
xrise sense_rise 0 0 vdd_dig vdd_dig nrise sky130_fd_sc_hd__inv_1

* Ring kick
.ic v(xip.xring.r1p)=0 v(xip.xring.r2n)=0

* Shunt every node
* With en high the operating point at ff_cold does not converge without it,
* and ngspice falls back to a pseudo-transient that takes many minutes. 1 Tohm
* draws picoamperes.
.option rshunt=1e12
.option method=trap

* Tighten the relative tolerance
* At the default of 1e-3 the model deck at ss_hot stopped at the code step from
* band 14 fine 63 to band 15 fine 0 (timestep too small); at 5e-4 it runs
* through for about 3% more CPU time.
.option reltol=5e-4
.control
set num_threads=1
* MEASURES
.endc
.end
