* Output buffer, en falling at every phase of the ring
* cells: outbuf

.option method=trap

* The ring is an ideal 800 MHz differential sine from ground to 0.9 V, near
* the ring's swing at its 800 MHz code. clk_en is high from 1 ns, and en falls
* every 10.02 ns for 2 ns, so each fall comes 20 ps later in the ring period
* than the one before and 63 falls cover the whole period.
* clk_out drives the tile clock root, a clkbuf_16, whose output root_out is
* saved beside it to show whether a short pulse on clk_out reaches the tile.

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
save v(clk_out) v(en) v(clk_en) v(clk_div) v(root_out) v(vdd_ob)
tran 10p 636n 0 10p
set wr_singlescale
set wr_vecnames
wrdata en_phase.wave v(clk_out) v(en) v(clk_en) v(clk_div) v(root_out)

* At each fall of en where clk_out is still below half the supply, any pulse
* on clk_out after it is stray. A rise of root_out through half the supply
* within 1 ns of such a fall shows that the clock root passes that pulse on to
* the tile. Falls with clk_out above half the supply are left out, since
* root_out then still carries the edge that came before en. Each fall without
* a rise of root_out prints a failed measure, which is that answer.
let half = v(vdd_ob)[0] / 2
let low_falls = 0
let root_rises = 0
let k = 0
while k < 63
  let tsource = 5e-9 + k * 10.02e-9
  let tfall = 0
  meas tran tfall when v(en)=$&half fall=1 from=$&tsource
  if tfall < tsource
    echo "error: fall $&k of en not found"
  end
  let tend = tfall + 1e-9
  meas tran lvl find v(clk_out) at=$&tfall
  if lvl < half
    let low_falls = low_falls + 1
    let trise = 0
    meas tran trise when v(root_out)=$&half rise=1 from=$&tfall to=$&tend
    if trise > 0
      let root_rises = root_rises + 1
    end
  end
  let k = k + 1
end
echo "falls_with_clk_out_low = $&low_falls"
echo "root_rises_after_low_falls = $&root_rises"
echo "done"
.endc

.end
