# Supply rise sense: vsense

`vsense` watches the IP's own supply. When the supply rises more than a few millivolts above a sample taken when `arm` rose, it closes the tile clock gate without waiting for a clock. The block is schematic-only and uses `sky130_fd_pr` devices, `res_xhigh_po` resistors and `cap_mim_m3_1` capacitors (45 elements, 6 of them resistors and capacitors).

## Circuit

One branch from `vdd` carries the filter and the bias reference. A 1.4 kOhm resistor feeds the filtered node `supply_filtered` (with 650 fF of MIM), and a 1.2 MOhm resistor takes 0.9 uA from that node into the diode-connected reference of the current mirrors. The drop across the filter resistor puts the compared supply 1.2 to 1.4 mV below `vdd`. Both resistors are the same material, so the drop depends on their ratio and on `vdd` minus one gate voltage, and not on the sheet resistance or its temperature coefficient.

While `arm` is low, a PMOS switch (0.84/0.5 um) lets a 1.8 pF hold capacitor follow `vdd`. When `arm` rises the switch opens and the capacitor keeps the supply of that moment, plus a pedestal of 0.8 to 1.0 mV.

The comparator has no clock. Its first stage is an NMOS pair of 10/2 um with resistor loads of about 90 kOhm and a gain of 7.4. It takes `supply_filtered` on one side and the held sample on the other, with both gates at the supply level. The second stage is a small pair with 200 kOhm loads and a gain of 4.6. The third stage is a pair with a PMOS mirror into the latch node `detect`. While the block is idle, a PMOS clamp holds `detect` about one threshold above the third-stage tail, so a trip only has to pull it down about 0.5 V to the latch inverter. Without the clamp the delay at ss_hot grows from 4.7 to over 8 ns. The latch is reset while `arm` or `en` is low, and the reset always wins. Once set, it holds `rise` high until `arm` falls. `gate` is `clk_en` and `en` and not `rise`, and `rise` pulls it low through one NMOS.

With `en` low, an NMOS opens the bias branch and a second NMOS empties the mirror gates, so no DC path remains.

| Port | Direction | Use |
|---|---|---|
| `en` | in | block enable from a kit cell, low turns every current off |
| `arm` | in | low: the sample follows the supply and `rise` is reset. High: the sample is held and a rise sets `rise` |
| `clk_en` | in | tile clock enable from the logic through a kit buffer |
| `rise` | out | supply rose above the sample, held until `arm` falls, drives one kit cell input |
| `gate` | out | `clk_en` and `en` and not `rise`, into the clock gate input of `outbuf` |
| `vdd`, `vss` | supply | IP supply, which is the supply that is watched |

After `en` rises, allow about 1 us before the first `arm` rise so that the bias can settle. `arm` must stay low long enough for the sample to track the supply. The time constant is 13 to 26 ns over the corners, and the sample comes within 1 mV of a 24 mV change in 42 to 84 ns.

## Threshold and its spread

The trip point on a slow ramp has three parts. The largest is the drop across the filter resistor, 1.2 to 1.4 mV. The pedestal of the switch adds 0.8 to 1.0 mV. The comparator needs 1.1 to 1.4 mV of overdrive to pull `detect` down to the latch threshold, because the three stages together have a gain of only a few hundred there. Together these give 3.2 to 3.7 mV, inside the design target of 2.5 to 4 mV, which keeps the model's worst clock excess on a 90 mV return over 0.2 us under 1% (model notes).

The spread from mismatch is worked out from the PDK's Pelgrom constants: 3.356 mV um for one `nfet_01v8`, 5.856 mV um for one `pfet_01v8`, and 4.64 % um for one `res_xhigh_po`. For a pair, multiply by the square root of two. Each term is referred to the input through the stage gains measured at tt (7.4 and 4.6).

| Source | Size | Input-referred sigma (mV) |
|---|---|---|
| First pair | 10/2 um | 1.06 |
| First-stage loads | 0.69/28.5 um, 0.38 V drop | 0.76 |
| Second pair | 1/0.5 um | 0.91 |
| Third pair | 1/0.15 um | 0.36 |
| Third-stage mirror | 1/0.15 um, PMOS gm taken equal to NMOS | 0.63 |
| Second-stage loads, filter resistor | | 0.14 |
| Total | | 1.75 |

A sigma of 1.75 mV against a nominal 3.2 mV threshold is too large. About 3 % of parts would trip with no rise at all, and about 20 % would have a threshold above 4.7 mV. Speed sets the small second pair, because its gate loads the first stage. A trim or an offset-cancelling phase while `arm` is low would be needed before the block could go into the chip. No mismatch sample was simulated. A part whose offset trips it at a steady supply does not stop the tile: after 64 rises with no store of the tracking mean between them the logic stops arming the block and shows it in STATE[9] (loop logic notes, section Supply sense).

## Testbench

Run `bash benches/run_deck.sh benches/vsense_tb.sp CORNER` and `bash benches/run_deck.sh benches/vsense_hold_tb.sp CORNER`. The `model` bench runs the first at its corner and passes `vth_mv`, `lag_ns` and `delay_ns` to the model. The supply of the block is a base source, a PWL offset and an 800 MHz sine source in series. `en`, `arm` and `clk_en` come through kit `buf_2` cells on a separate, constant supply, and `rise` and `gate` each drive one `buf_2` input. `benches/vsense_tb.sp` runs the following sequence with `en` high from the start:

- `arm` rises at 50 ns, and a 0.02 mV/ns ramp then gives `vth_mv`. This is the rise of the raw supply above the sample at the moment `rise` crosses half supply, with the pedestal included. At that rate the filter lag adds 0.03 mV.
- `arm` is low for 300 ns and then rises again, and a 0.45 mV/ns ramp starts 50 ns later. `lag_ns` is the growth of the drop across the filter during this ramp, divided by the rate. `delay_ns` runs from the moment the raw supply reaches the sample plus `vth_mv`, less `lag_ns`, to `gate` falling through half supply.
- `arm` is low for another 300 ns (this gives `track_ns`) and then rises again. A 20 mV step in 0.1 ns gives `delay_step_ns`, measured from the middle of the step to `gate` at half supply, with the filter included.
- `en` falls, and `off_ua` is the mean supply current 100 to 150 ns later. `supply_ua` is the mean supply current while armed and idle.

`benches/vsense_hold_tb.sp` runs four transients, each with `arm` high from 50 ns, that must not set `rise`: a constant supply for 10 us, a 90 mV droop in 1 ns held for 10 us, a 90 mV droop over 1 us (2 us armed), and 10 mV peak-to-peak of 800 MHz ripple (2 us armed, 31 steps a cycle). `drift_mv_per_10us` is the larger change of the held sample over 10 us, with its sign, from the constant run and from the 1 ns droop. A negative value lowers the effective threshold. Any run that stops early, or a trip outside its window, prints an error and no figure.

## Results

Every figure is from `bash benches/run_deck.sh benches/vsense_tb.sp CORNER` and `bash benches/run_deck.sh benches/vsense_hold_tb.sp CORNER` on the tree of 52dfaeb (schematic, one thread). The first took about 16 CPU seconds a corner and the second about 45.

| Figure | Limit | tt (1.8 V, 27 C) | ss_hot (1.71 V, 125 C) | ff_cold (1.89 V, -40 C) |
|---|---|---|---|---|
| `vth_mv` | 2.5 to 4 | 3.24 | 3.19 | 3.73 |
| `lag_ns` | at most 2 | 1.08 | 1.35 | 0.83 |
| `delay_ns` | at most 5 | 3.49 | 4.67 | 2.60 |
| `delay_step_ns` | | 2.60 | 3.33 | 2.07 |
| `false_trips` | 0 | 0 | 0 | 0 |
| `drift_mv_per_10us` | below `vth_mv` | +0.001 | -0.265 | +0.002 |
| `supply_ua` | at most 20 | 17.6 | 16.6 | 19.4 |
| `off_ua` | below 0.5 | 0.088 | 0.190 | 0.051 |
| `track_ns` | | 60 | 84 | 42 |

The drift at ss_hot comes from the 90 mV droop. The switch gate then sits at the drooped supply, 90 mV below the sample. With a 0.15 um switch the same test gave -4.5 mV.

When the supply droops fast, the sample is pulled down 2.7 to 3.5 mV through the gate capacitance of the input pair, because the pair's tail moves. This is capacitive and returns when the supply returns, so it is not counted as drift.

## Hazards and open points

- The mismatch spread (sigma 1.75 mV) is larger than half the threshold. This is the main open point.
- The supply current at ff_cold is 19.4 uA and the delay at ss_hot is 4.67 ns, so both limits have thin margins. The bias current follows `vdd` minus a gate voltage over a poly resistor, so it is highest at ff_cold, where the most speed is in hand.
- The block has 45 elements, against a target of 20 to 40.
- Not run: mismatch samples, the crossings, supply noise other than the 800 MHz sine, a rise during the 1 us after `en`, a droop followed by a return, kickback of `arm` and `clk_en` edges through a shared supply, and a layout. The held sample is checked for 10 us only.
