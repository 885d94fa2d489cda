# Clock path: outbuf and div8

The clock path takes the ring's differential output, turns it into a full-swing clock and splits it in two. `clk_div` runs free and clocks `div8`, whose Johnson state feeds the frequency detector. `clk_out` is the tile clock, and a glitch-free gate holds it low while `clk_en` is low. Both blocks are schematic-only, on `sky130_fd_pr` devices with junction areas and estimated wire loads.

## outbuf

The input stage is two self-biased complementary differential amplifiers, one the mirror of the other (`inp` and `inn` swapped). Each has an NMOS and a PMOS pair whose tails are biased from the stage's own left-hand drain, so it needs no bias input and works from a ring swing of 0 to 0.2 V low and 0.9 V to the supply high. One such stage on its own gives a duty cycle that moves by several percent with the ring's common mode, because its rising and falling edges differ. The mirrored pair gives two outputs with the same edge shapes, and a cross-coupled inverter pair after them pulls both edges to the differential crossing. The NMOS input devices are `nfet_01v8_lvt`, because at a 0.45 V common mode the standard device conducts little and the stage becomes slow.

The restored clock `ring` drives three things: the `clk_div` inverter (never gated), two static master-slave flops that synchronise `clk_en`, and the gate. The gate is an ICG-style latch that is open while `ring` is low, followed by a NAND with `ring` and three inverters into the load. The latched enable can only change while `ring` is low, so every `clk_out` pulse is either whole or absent. Two minimum inverters between the second flop and the latch give the latch its hold margin at the rising edge.

| Port | Direction | Use |
|---|---|---|
| `inp`, `inn` | in | ring output, at most 6 fF each |
| `clk_en` | in | tile clock enable from a kit cell, asynchronous to the ring |
| `clk_out` | out | tile clock, drives one `sky130_fd_sc_hd__clkbuf_16` input and 100 fF of wire |
| `clk_div` | out | ungated clock for `div8` |
| `vdd`, `vss` | supply | tile supply |

From a rising edge of `clk_en` the first whole `clk_out` pulse starts 2.4 to 3.3 ring cycles later, depending on the phase of `clk_en` and including the path delay. After a falling edge, the last `clk_out` pulse ends within 2.7 ring cycles (`benches/outbuf_tb.sp`, three corners, schematic).

## div8

Each of the four flops is a rising-edge TSPC flop of nine transistors with three more for the asynchronous clear. While `rst_n` is low a PMOS holds the first-stage node high and a series NMOS cuts its pull-down, so the precharged node discharges on every clock high, and a second PMOS holds the output node high (state bit low). When `rst_n` rises the flop therefore keeps 0 until the next rising clock edge. The Johnson feedback takes the inverted output node of the last flop directly, so j0 gets not j3 without an extra inverter. Every state bit leaves through its own static inverter, and a separate inverter feeds the next flop, so the external load does not slow the ring of flops.

From reset the state (j3 j2 j1 j0) runs 0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000, and the first edge of j3 is a rising one.

| Port | Direction | Use |
|---|---|---|
| `clk` | in | from `clk_div` |
| `rst_n` | in | asynchronous clear to 0000, active low, from a kit cell |
| `j3`, `j2`, `j1`, `j0` | out | Johnson state, each drives one kit cell input |
| `vdd`, `vss` | supply | tile supply |

## Testbenches

Run a testbench with `bash benches/run_deck.sh benches/outbuf_tb.sp CORNER` (or `div8_tb.sp`). Both drive the clock path from its real neighbours: the bias chain (`bias_cgm`, `bias_adp` and `bias_sel` in adaptive mode) runs the ring core, whose outputs reach `outbuf` through the analog top's wire estimates. `clk_out` drives one `clkbuf_16` input and 100 fF, and `clk_div` drives `div8` through 5 fF. Every code bit, `en`, `rst_n` and `clk_en` comes from a kit buffer.

The outbuf testbench holds the top code (band 15, fine 63), then band 5, fine 34 (near 800 MHz) and then the bottom code (band 0, fine 0), with `clk_en` high, and measures each over 10 to 25 ring cycles from 5 ns after the code change. `clk_en` then toggles with a 16.3 ns period, four times at the top code and four times at the 800 MHz code. A runt is a `clk_out` pulse, high or low, shorter than 40% of the ring period at half supply. Edges while disabled are counted from 5 ring cycles after each falling `clk_en` to the next rising one. The divider ratio counts `clk_div` rising edges between the first and last `j3` edge of the window. Its state bits drive `inv_1` inputs.

The div8 testbench starts the ring at the top code, releases `rst_n` at 140 ns and steps to band 5, fine 34 at 176 ns. Before every rising `clk_div` edge it compares the state with the Johnson successor of the state one period earlier, and it counts a glitch when a state bit changes twice within two clock periods. `j3` drives the clock pin of a `dfxtp_1` and an `inv_1` (the two counters), and `j2` to `j0` drive `dfxtp_1` data pins, each through 5 fF.

## Results

Every figure is from the schematic in these testbenches at the named corner.

The outbuf figures come from `benches/outbuf_tb.sp`.

| Figure | tt (1.8 V, 27 C) | ss_hot (1.71 V, 125 C) | ff_cold (1.89 V, -40 C) |
|---|---|---|---|
| Ring frequency, top / 800 MHz / bottom code (MHz) | 1374 / 817 / 290 | 1090 / 655 / 238 | 1706 / 1003 / 353 |
| Ring high level on `outp`, top / 800 / bottom (V) | 1.23 / 0.97 / 0.70 | 1.21 / 0.94 / 0.65 | 1.22 / 0.98 / 0.72 |
| `clk_out` duty cycle, top / 800 / bottom (%) | 50.9 / 50.4 / 51.4 | 51.3 / 51.0 / 56.1 | 50.5 / 50.2 / 50.6 |
| Delay, ring crossing to `clk_out`, top / 800 / bottom (ps) | 509 / 617 / 1262 | 622 / 765 / 815 | 414 / 495 / 922 |
| Missing `clk_out` pulses, top / 800 / bottom | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| Divider ratio, top / 800 / bottom | 8.00 / 8.00 / 8.00 | 8.00 / 8.00 / 8.00 | 8.00 / 8.00 / 8.00 |
| outbuf power, `div8` clock pin included, top / 800 / bottom (uW) | 1193 / 709 / 252 | 855 / 512 / 224 | 1628 / 962 / 342 |
| Runt pulses while gating, top / 800 | 0 / 0 | 0 / 0 | 0 / 0 |
| `clk_out` edges while `clk_en` is low, top / 800 | 0 / 0 | 0 / 0 | 0 / 0 |
| Enable latency, least / most, top (ring cycles) | 2.45 / 3.05 | 2.47 / 2.95 | 2.39 / 3.31 |
| Enable latency, least / most, 800 (ring cycles) | 2.37 / 3.04 | 2.36 / 3.10 | 2.52 / 3.11 |
| Disable latency, most, top / 800 (ring cycles) | 2.68 / 2.56 | 2.37 / 2.51 | 2.08 / 2.63 |

The div8 figures come from `benches/div8_tb.sp`.

| Figure | tt (1.8 V, 27 C) | ss_hot (1.71 V, 125 C) | ff_cold (1.89 V, -40 C) |
|---|---|---|---|
| Clock, top / 800 MHz code (MHz) | 1381 / 818 | 1093 / 656 | 1717 / 1006 |
| Clocks checked, top / 800 | 41 / 21 | 33 / 16 | 52 / 26 |
| Wrong states, top / 800 | 0 / 0 | 0 / 0 | 0 / 0 |
| Glitches, top / 800 | 0 / 0 | 0 / 0 | 0 / 0 |
| div8 power, clock pin excluded, top / 800 (uW) | 91 / 56 | 68 / 41 | 121 / 70 |

The delays at ss_hot and ff_cold come from the testbench before the fold of its ring crossings onto one period was corrected. At tt the corrected testbench gives the same delays to the picosecond. The effective input capacitance of `outbuf` (4.0 to 4.2 fF in the first testbench, with a 2 kOhm source) is not measured with the ring as the source.

At the bottom code the ring swings only to 0.65 to 0.72 V, below the 0.9 V that the first buffer testbench assumed. The buffer still switches cleanly there, but at ss_hot the `clk_out` duty cycle is 56.1% at that code (238 MHz), outside 45 to 55%. The bottom code lies below the 400 MHz floor of the operating range, and `clk_en` is low while the band search tries it, so the tile never runs on it. The duty cycle near 400 MHz was not measured. The top code is the ring's maximum, so both blocks are covered up to it at every corner (R12). The highest clock at which `div8` works was not searched with the ring as the source.

## Crossings

`benches/crossings.sh` runs each testbench once at each crossing of the specification's ranges (schematic). Each column is one run at that crossing, and the figures are named as the testbenches print them.

The outbuf figures come from `benches/outbuf_tb.sp`.

| Figure | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C | ss, 1.71 V, 125 C, R and C low | ff, 1.89 V, -40 C, R and C high |
|---|---|---|---|---|
| `ring_freq_mhz_top` | 1314 | 1199 | 1233 | 1435 |
| `duty_pct_top` | 100 | 51.5 | 51.5 | 50.3 |
| `duty_pct_800` | 100 | 51.8 | 51.0 | 50.2 |
| `duty_pct_bottom` | 43.7 | 59.4 | 54.4 | 50.8 |
| `missing_pulses_top` | 19 | 0 | 0 | 0 |
| `runt_pulses_top` | 0 | 0 | 0 | 0 |
| `edges_while_disabled_top` | 0 | 0 | 0 | 0 |
| `runt_pulses_800` | 0 | 0 | 0 | 0 |
| `edges_while_disabled_800` | 0 | 0 | 0 | 0 |
| `div_ratio_top` | 0 | 8 | 8 | 8 |

The div8 figures come from `benches/div8_tb.sp`. A missing figure is one that the testbench could not measure because it had no clock.

| Figure | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C | ss, 1.71 V, 125 C, R and C low | ff, 1.89 V, -40 C, R and C high |
|---|---|---|---|---|
| `clock_mhz_top` | missing | 1200 | 1234 | 1452 |
| `wrong_states_top` | missing | 0 | 0 | 0 |
| `glitches_top` | missing | 0 | 0 | 0 |
| `wrong_states_800` | missing | 0 | 0 | 0 |
| `glitches_800` | missing | 0 | 0 | 0 |

- At ss, -40 C and 1.71 V `outbuf` stops. `clk_out` stays high at the top code (1314 MHz there) and at band 5, fine 34 (733 MHz), and `clk_div` stops with it, so `div8` gets no clock and its testbench prints only its errors. Only the bottom code (244 MHz) gets through, with 43.7% duty cycle and 2.2 ns of delay. Cold and slow, the standard-threshold PMOS of the self-biased input stages get too little gate drive under their tails, and the stages slew far too slowly for the ring.
- A trial with low-threshold PMOS in both input stages (`pfet_01v8_lvt`, L = 0.35 um, W = 1.5 um for the pairs and 3 um for the tails) runs at that crossing: 48.1% duty cycle and 674 ps of delay at 1296 MHz, 48.7% and 812 ps at 714 MHz (`benches/outbuf_tb.sp` cut to its first two windows, ss, 1.71 V, -40 C, schematic with the trial stages). The same cut testbench with the trial stages gives 50.3 to 53.2% duty cycle at the top and 800 MHz codes at tt, ss_hot and ff_cold. The larger input devices load the ring, so its top code runs 2.2 to 3.2% slower than with the standard stages (1338, 1066 and 1652 MHz). The full testbenches and the other crossings have not been run with the trial, so the schematic still has the standard devices.
- At the bottom code the duty cycle leaves 45 to 55% at ff, 1.71 V, 125 C (59.4%) and at ss, -40 C (43.7%), as at ss_hot. That code lies below the operating range.

## Hazards and open points

- Without `.option wnflag=1` the kit's `nfet_01v8` and `pfet_01v8` pick their model bin from the total width, and several multi-finger devices at L = 0.15 um then misbehave. An NMOS of 5.2 to 7 um at three to six fingers fails the parameter check at tt, one of 5 um at four fingers gives at ss_hot 1.04 times its tt current instead of about 0.7, and a PMOS of 4 um at four fingers gives 42 uA/um at tt instead of about 145. `benches/run_deck.sh` sets the option, and with it every device above behaves like its single-finger equivalent at the three corners. Any other header that simulates these blocks must set it too.
- Metastability of the synchroniser is not characterised. The testbench toggles `clk_en` eight times at each corner, at phases that the ring sets, and gives no failure rate.
- A release of `rst_n` within about 20 ps before a clock edge delays the first count by one cycle, as seen at 1.4 GHz at tt with an ideal clock source. No partial level was seen on the state bits.
- The path delay is long (up to 1.26 ns at tt at the bottom code) and depends on the ring swing. It does not enter the frequency loop, but its jitter has not been estimated.
- The wire estimates are placeholders until the blocks are drawn.
