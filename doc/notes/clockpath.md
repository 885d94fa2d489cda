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

From a rising edge of `clk_en` the first whole `clk_out` pulse starts 2.1 to 3.5 ring cycles later, depending on the phase of `clk_en` and including the path delay. After a falling edge, the last `clk_out` pulse ends within 2.9 ring cycles.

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

Run a testbench with `bash benches/run_deck.sh benches/outbuf_tb.sp tt` (or `div8_tb.sp`, and `ss_hot` or `ff_cold` for the corner). The outbuf testbench drives the block from two complementary pulse sources with quarter-period edges through 2 kOhm each. It loads `clk_out` with a `clkbuf_16` and 100 fF and `clk_div` with a `div8`. It first runs the clock free at each combination of 0 or 0.2 V low and 0.9 V or the supply high, then toggles `clk_en` through a kit buffer 16 times, stepping its phase by 3/16 of a ring period each time. A runt is a pulse narrower than 40% of the period at half supply, or a pulse that crosses 20%, 50% and 80% of the supply a different number of times. Edges while disabled are counted from 5 ring cycles after each falling `clk_en` to the next rising one.

The div8 testbench clocks the divider from a pulse source through 1 kOhm and a `clkbuf_4`, releases `rst_n` through a `buf_1` 0.65 of a period before a clock edge, and samples the state 0.95 of a period after each edge for 44 cycles. A state is wrong when it differs from the sequence above, and any extra crossing of a state bit counts as a glitch. The highest working clock is the last point of a sweep from 1.0 to 4.0 GHz before its first failure.

## Results

Every figure is from the schematic in these testbenches. The outbuf figures are the worst over the four input swings.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `clk_out` duty cycle at 800 MHz (%) | 50.4 to 51.3 | 51.1 to 51.6 | 50.1 to 50.9 | 45 to 55 |
| `clk_out` duty cycle at 1.4 GHz (%) | 50.9 to 51.8 | 52.3 to 52.7 | 50.3 to 51.3 | |
| Delay, input crossing to `clk_out`, 800 MHz (ps) | 452 to 596 | 559 to 715 | 364 to 494 | |
| Input capacitance, effective (fF) | 4.1 | 4.2 | 4.0 | 6 |
| outbuf power at 800 MHz, `div8` clock pin included (mW) | 0.69 | 0.62 | 0.76 | 1.2 at tt |
| Runt pulses, 300 MHz, 800 MHz, 1.4 GHz | 0 | 0 | 0 | 0 |
| `clk_out` edges while `clk_en` is low | 0 | 0 | 0 | 0 |
| div8 wrong states at 125 MHz, 250 MHz, 800 MHz and the corner's top | 0 | 0 | 0 | 0 |
| div8 corner's top clock (MHz) | 1400 | 1100 | 1700 | |
| div8 highest working clock (MHz) | 3200 | 2400 | at least 4000 | |
| div8 power at 800 MHz (mW) | 0.054 | 0.051 | 0.057 | 0.6 at tt |

The effective input capacitance is the charge drawn through the source resistor over one rising half-period divided by the swing, so it includes the Miller charge. The div8 power leaves out the clock pin, which `outbuf` charges and which is counted in its figure. At 1.7 GHz at ff_cold the `clk_out` duty cycle is 50.3 to 51.4%.

## Hazards and open points

- Without `.option wnflag=1` the kit's `nfet_01v8` and `pfet_01v8` pick their model bin from the total width, and several multi-finger devices at L = 0.15 um then misbehave. An NMOS of 5.2 to 7 um at three to six fingers fails the parameter check at tt, one of 5 um at four fingers gives at ss_hot 1.04 times its tt current instead of about 0.7, and a PMOS of 4 um at four fingers gives 42 uA/um at tt instead of about 145. `benches/run_deck.sh` sets the option, and with it every device above behaves like its single-finger equivalent at the three corners. Any other header that simulates these blocks must set it too.
- Metastability of the synchroniser is not characterised. The testbench steps the enable phase in sixteenths of a period and gives no failure rate.
- A release of `rst_n` within about 20 ps before a clock edge delays the first count by one cycle, as seen at 1.4 GHz at tt. No partial level was seen on the state bits.
- The path delay is long (up to 0.87 ns at ss_hot and 300 MHz) and depends on the ring swing. It does not enter the frequency loop, but its jitter has not been estimated.
- The wire estimates are placeholders until the blocks are drawn.
