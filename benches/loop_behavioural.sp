VALTIC loop on behavioural oscillator and divider
* The oscillator and divider stand in for the ring, output buffer and div8.
* The oscillator's table holds every band at fine 0 and 63 as measured by the
* lock bench's tuning points at tt in adaptive mode, and is linear in the fine
* code between them. The logic is the same co-simulated library as in the
* transistor loop, and the preset matches the transistor run at tt.

.param pb=5 pf=6

* Supplies
vdig vdd_dig 0 {vdd}

* Reference through a kit inverter
vref ref_src 0 pulse({vdd} 0 10n 200p 200p 19.8n 40n)
rref ref_src ref_in 1k
xref ref_in 0 0 vdd_dig vdd_dig ref sky130_fd_sc_hd__inv_2
vrst rst_src 0 pwl(0 0 25n 0 25.2n {vdd})

* Preset codes
vpb3 pb3 0 {vdd*floor(pb/8)}
vpb2 pb2 0 {vdd*(floor(pb/4)-2*floor(pb/8))}
vpb1 pb1 0 {vdd*(floor(pb/2)-2*floor(pb/4))}
vpb0 pb0 0 {vdd*(pb-2*floor(pb/2))}
vpf5 pf5 0 {vdd*floor(pf/32)}
vpf4 pf4 0 {vdd*(floor(pf/16)-2*floor(pf/32))}
vpf3 pf3 0 {vdd*(floor(pf/8)-2*floor(pf/16))}
vpf2 pf2 0 {vdd*(floor(pf/4)-2*floor(pf/8))}
vpf1 pf1 0 {vdd*(floor(pf/2)-2*floor(pf/4))}
vpf0 pf0 0 {vdd*(pf-2*floor(pf/2))}

* Logic, co-simulated
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p
.model ctrl d_cosim simulation="../../../vlng/lock_ctrl.so"
ain [ref rst_src pb3 pb2 pb1 pb0 pf5 pf4 pf3 pf2 pf1 pf0]
+ [d_ref d_rst d_pb3 d_pb2 d_pb1 d_pb0 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0] to_logic
actrl [d_ref d_rst d_j3 d_j2 d_j1 d_j0 d_pb3 d_pb2 d_pb1 d_pb0 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0]
+ [d_b3 d_b2 d_b1 d_b0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_mode d_en d_clken d_lock d_track d_spare] ctrl
aout [d_b3 d_b2 d_b1 d_b0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_en d_lock d_track]
+ [b3 b2 b1 b0 f5 f4 f3 f2 f1 f0 en lock track] from_logic

* Oscillator, control is band plus fine/64, stopped while en is low
bctl ctl 0 v = v(en) * (8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)
+ + (32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / 64) - (1 - v(en))
.model vco d_osc cntl_array=[-1 -0.5
+ 0 0.984375 1 1.984375 2 2.984375 3 3.984375 4 4.984375 5 5.984375 6 6.984375 7 7.984375
+ 8 8.984375 9 9.984375 10 10.984375 11 11.984375 12 12.984375 13 13.984375 14 14.984375
+ 15 15.984375]
+ freq_array=[1e6 1e6
+ 2.896e8 4.422e8 4.103e8 5.591e8 5.135e8 6.467e8 6.04e8 7.244e8 6.861e8 7.978e8 7.621e8 8.646e8
+ 8.326e8 9.287e8 8.962e8 9.896e8 9.602e8 1.047e9 1.018e9 1.1e9 1.072e9 1.154e9 1.126e9 1.203e9
+ 1.176e9 1.252e9 1.225e9 1.295e9 1.273e9 1.341e9 1.319e9 1.384e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
aosc ctl d_osc vco

* Johnson divide-by-8 with reset to 0000
.model flop d_dff clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12
.model invert d_inverter rise_delay=1e-12 fall_delay=1e-12
ainv d_rst d_rst_b invert
aj0 d_j3_b d_osc null d_rst_b d_j0 null flop
aj1 d_j0 d_osc null d_rst_b d_j1 null flop
aj2 d_j1 d_osc null d_rst_b d_j2 null flop
aj3 d_j2 d_osc null d_rst_b d_j3 d_j3_b flop
aosca [d_osc] [osc] from_logic

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 25p 3.36u 0 25p
wrdata loop.wave v(osc) v(ref) v(lock) v(track) v(en) v(ctl)
.endc
.end
