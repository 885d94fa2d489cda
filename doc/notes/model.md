# Event-driven model

The model runs the Verilated `valtic_ctrl` against an oscillator that is a phase integrator, a `div8` Johnson counter that follows the oscillator's phase, and a 25 MHz reference. It is written in C++ under `model/` (`ring`, `simulator`, `scenarios`, `tuning`, `settle`) and built by `make -C model` into `build/model/valtic_model`. Verilator compiles the logic with `--cc` on one job into `build/model/verilated/`. The `model` bench measures the ring at the corner and runs the scenarios that the model rows judge, and the `logic` bench closes the logic's loops around the same model.

## Equations

The ring's phase θ counts oscillator cycles, and its frequency f relaxes to the static frequency F of the present inputs with one time constant:

    dθ/dt = f(t)
    f(t) = F + (f(t0) - F) exp(-(t - t0) / τ)
    θ(t) = θ(t0) + F (t - t0) + (f(t0) - F) τ (1 - exp(-(t - t0) / τ))

t0 is the last change of the inputs. τ is the code time constant τc after a band or fine change, and the bias time constant τb after `en` rises, after a change of mode, and for any change within 3 τb of either. While `en` is low F is 0 and the ring stops at once. After `en` rises the ring gives no edge for the start delay ts, and then starts from 0 Hz with τb.

The static frequency is formed from the measured points of the corner's table:

    F(mode, band, fine, vdd) = [f(b, 0) + (f(b, 63) - f(b, 0)) H(b, fine)] (1 + s(b) (vdd - v0))
    H(b, fine) = S + c(b) S (1 - S)
    S(b, fine) = sum of w_i(b) over the fine bits i that are set

f(b, 0) and f(b, 63) are the measured ends of band b in that mode at the nominal supply v0 (the supply that holds the most points). S is the fine DAC's share of its full current, and H bends it by the bow c of frequency over that current, since the frequency rises as about the 0.6 power of the ring's current. For a bit of weight w the bow makes the rise from code 0, r = [f(b, 2^i) - f(b, 0)] / span, equal to w (1 + c (1 - w)), and the fall from code 63, q = [f(b, 63) - f(b, 63 - 2^i)] / span, equal to w (1 - c (1 - w)). So the weight is the mean d_i = (r_i + q_i) / 2, scaled so that the weights sum to one (S is 0 at code 0 and 1 at code 63), and c is the least-squares fit of r_i - q_i = c 2 w_i (1 - w_i) over the six bits. Without the bow, the sum of the bit weights, pushed to one, put the whole curvature into the largest carries: at tt the step from fine 15 to 16 came out 1.6 fine steps, where the ring has none (failure notes, Relock held outside 0.5% by a step that the ring does not have). Between bands with bit points the weights and the bow are interpolated in band, and beyond them they are held. A mode without its own bit points takes the other mode's weights and bow, and a table without any takes binary weights with no bow (the scenarios print a note then). Without the cleared-alone points the weights are the rises alone and the bow is 0. The supply slope s(b) is the relative change per volt of the points measured away from v0, against the same code at v0, interpolated in band.

Because the weights are measured bit by bit, a fault that swaps two fine DAC bits in the ring core makes S non-monotonic in the model, as it is in the circuit. With bits 4 and 5 swapped, code 32 runs below code 31, so the loop hunts across that step. With the committed tt table edited as such a fault would measure it (the points of codes 16 and 32, and of 47 and 31, exchanged in band 4), `valtic_model scenarios` gave a long-term error of 0.23%, a cold start that never settled within its 12 us run, no stored code at N = 16 (so no relock figure and exit status 1), and 9 long windows out of lock. The same command on the unedited table gives the tt figures below.

The supply is a list of straight segments (a step with an edge, a ramp or a lasting drop). Over a ramp F is held for 50 ps slices at the slice's midpoint supply.

## Events

| Event | Time | Action |
|---|---|---|
| Johnson transition | θ crosses the next whole cycle | `j` steps to the next state of 0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000, the logic is evaluated, the clock gate is stepped |
| Counter output | a counter delay after each `j[3]` edge | the rising or falling Gray count takes its new value |
| Reference edge | every 20 ns, rising at k x 40 ns | the logic is evaluated, a pending register write is applied with the rising edge, outputs go to the ring |

`j` is held at 0000 while `rst_n` is low, and counts ring edges from the release, so the first `j[3]` edge after reset is a rising one. Between events the model solves θ(t) = n for the next whole cycle n by bracketed Newton steps on the closed form.

The counters' clock-to-output delay (0.4 ns by default, `--counter-delay-ns`) is made with Verilator public signals. `model/valtic_model.vlt` marks `rise_gray` and `fall_gray` in `valtic_ctrl` as `public_flat_rw`. At each `j[3]` edge the model evaluates the logic, keeps the new count, writes the old count back and evaluates again, then writes the new count when the delay has passed. Nothing else writes these flops between edges of their own clock, so the old value holds until then. A sample taken by the synchronisers inside the delay therefore sees the old count with the new Johnson phase, as the circuit does (design review finding R5).

The tile clock `clk_out` is the ring gated by `clk_en` through two ring-clocked flops, so the first pulse after `clk_en` rises comes on the third ring edge. A pulse counts as an edge while `clk_en` is low when it comes more than 5 ring cycles after `clk_en` fell, as in the output buffer's testbench. The excess over target is taken over every reference cycle in which `clk_en` was high at both edges and every ring edge gave a pulse, against the largest N of its two edges and the two edges before. A new N takes effect one reference edge before its stored code loads, so the cycle between runs at the old level's frequency by design, and the ring settles to the loaded code within the first cycle after the load (code time constant about 1.5 ns), so that cycle still carries part of the old frequency.

## What is measured and what is assumed

The `model` bench measures these at the corner, through `benches/deck.py` and `benches/tune.sp`, in one ngspice transient with 20 ps steps:

| Quantity | Points or edges |
|---|---|
| Band ends | every band at fine 0 and 63, both modes, at the corner supply |
| Fine bit weights | band 4, adaptive mode, each fine bit set alone and cleared alone |
| Supply slope | bands 0, 8 and 15 at fine 32, both modes, 90 mV below the corner supply |
| Start delay ts | first ring edge from the operating point's kick (adaptive mode, band 0, fine 0); the bias is already up there, so the bias start-up after `en` (about 46 ns to the ring's start at tt in `benches/bias_tb.sp`) is not in the model's cold start |
| Bias time constant τb | fit to the first 6 ring cycles after the start, and to the cycles after the change from fallback band 15 to adaptive band 0, the larger of the two |
| Code time constant τc | fit to the cycles after the step from fine 31 to 63 in adaptive band 4 |

Each point is measured over 2 ring periods after 3 ns of settling (6 ns after a change of mode or supply, 40 ns on entering fallback mode), after 30 ns from the start. The band 4 points of the fine bit weights, its ends included, are measured over 8 periods after 8 ns, because the divider's load makes the ring's period repeat over eight cycles and the fine current still moves a few ns after a code step: two periods after 3 ns read the same point up to 0.7 MHz apart at tt, a third of a fine step, and eight periods after 8 ns agreed to 0.05 MHz. Segment lengths come from one low estimate of the frequency for each process (`low_mhz` in `benches/deck.py`, 0.85 of it below the corner supply), which counts every fine code other than 63 as fine 0, so that a DAC with swapped bits still fits, and the bench fails where a point's segment leaves too little room for its periods. `en` is high from the operating point, so both biases start settled, and the bench fails if the ring has not given 6 edges by the end of the 30 ns. One adaptive point (band 0, fine 0) leads in, because at ff_cold the operating point does not converge with the fallback band 0 code. Fallback points follow, then the rest of adaptive mode. In a run at ff_cold the ring stalled for about 20 ns after the change from adaptive to fallback mode, which the 40 ns wait covers. A time constant is the slope of log |f_final - f(cycle)| against time, anchored at the whole step at the change and fitted over the cycles whose error is at least 5% of the step. Leading cycles still within 10% of the old frequency count as a dead time. Errors are floored at 1% of the step, so a step that settles within a cycle gives an upper bound, and period noise of the 20 ps steps (about 0.2% at 1.1 GHz) limits what can be resolved. Every constant measured so far is under 2 ns, far shorter than a reference cycle.

These are assumed and not measured:

- The counter delay of 0.4 ns, a typical clock-to-output time of a `sky130_fd_sc_hd` flop. The frequency detector is built for up to 0.6 of a ring cycle.
- The fine bit weights of fallback mode, taken from adaptive mode, because both modes drive the same fine DAC.
- A supply slope that is linear in the supply and the same at every fine code.
- Codes that reach the ring at the reference edge, with no driver delay.

### Supply step

The `droop` bench (`benches/droop.py`) gives the model its own table, measured in the same ngspice run as its search for the fine code, at the corner and on the extracted ring core:

| Quantity | Points or edges |
|---|---|
| Band ends | the chosen band at fine 0 and 63, each mode, at the supply before the step (corner supply plus 90 mV) and at the corner supply |
| Middle code | the chosen band at fine 32 at the supply before the step, which makes that supply the table's nominal one |
| Code time constant τc | fit to the cycles after the step from fine 32 to 63 in the chosen band, each mode |

Each point is measured over 2 periods, 8 ns after a code change and 10 ns after the change of supply, because the fine current still moved by about 1% from 3 to 8 ns after a step of 32 codes at tt. The table holds one band of one mode, so the command reads it with `Coverage::listed_bands`. For the step the model then assumes:

- A supply slope that is the mean of the slopes of the band's two ends, the same at every fine code and linear between the two supplies.
- A ring that follows the supply with τc alone. The biases' own response (the dip and recovery of the constant-gm bias, the settling of `vad`) is not modelled, except for the part of it that is left 10 ns after the supply change, which the points at the corner supply hold.
- Binary fine weights without a bow, because the table holds no fine bit points. They set the frequency at the code but cancel from its change.

The model bench's table differs from this one: its supply slope comes from fine 32 in bands 0, 8 and 15, 90 mV below the corner supply, 6 ns after the change.

The droop bench prints the model's fourth cycle beside the transistors' (bias notes, section Droop bench). In the runs there the model's fallback change is a fifth to more than a quarter smaller than the transistors' at the three corners, with a slope from points taken 10 ns after the supply change, when the constant-gm bias has recovered part of its dip, and its adaptive drop is within 0.32 points.

## Scenarios

`valtic_model scenarios --table FILE` runs every scenario and prints the figures. The register sequence of every run is: reset for 2 reference cycles, release, 3 cycles for the synchroniser, one LEVEL write for each level, then CTRL with enable, mode and level, one write a cycle.

| Figure | Definition |
|---|---|
| `coldstart_us` | worst over N = 16 to 32 and both modes of the time from reset release until `lock` is high for the rest of the run and f(k) stays within 1% of N x 25 MHz for the rest of the run (300 reference cycles) |
| `longterm_err_pct` | worst over the same runs of abs(mean frequency over the 1,000 reference cycles that follow - N x 25 MHz) / (N x 25 MHz) x 100 |
| `relock_adaptive_us`, `relock_fallback_us` | worst over every ordered pair of N = 16, 20, 24, 28 and 32 (20 changes) of the time from the reference edge that takes the CTRL write until f(k) stays within 0.5% of the new target for the rest of a 10 us run. The codes are stored by the logic itself after a cold start at each level, at the corner supply. |
| `relock_supply_away_us` | as above in adaptive mode, but with every code stored at a supply 90 mV below the corner's. The supply then ramps back over 1 us, and the changes onto the codes stored low are judged. |
| `relock_stored_table_us` | as `relock_supply_away_us` in both modes, but with the codes stored by a ring at the other end of the temperature range (125 C at tt and ff_cold, -40 C at ss_hot). The logic stores them on that ring's table, they are written into the CODE words of a loop that has locked at N = 32 on the corner's table, and the four changes onto them are judged. |
| `clk_en_excess_pct` | worst `clk_out` excess over target with `clk_en` high, over every run above |
| `clk_out_gated_edges` | `clk_out` edges while `clk_en` is low, over every run above |
| `longterm_unlocked_runs` | runs whose long window was not in lock at every reference edge |

A run that never settles gives its whole length as the figure, which is then a lower bound. A relock that can't run (no stored code) prints no figure, and the command exits with status 1.

The table of the other temperature comes from the `model` bench. After the corner's points it runs a second transient at the same process and supply and the other temperature, with both band ends of bands 0, 5, 10 and 15 in both modes, and prints the temperature and the least and greatest ratio of those ends to the corner's (`stored_temp_c`, `stored_ratio_min`, `stored_ratio_max`). Every point of the corner's table is then scaled by that ratio, interpolated in band between the measured bands and in fine code between its two ends, and passed as `--stored-table`. The scaled table keeps the corner's fine bit weights and supply slopes, so it is an estimate of the other temperature's ring, not a measured table.

`valtic_model droop --table FILE --mode M --band B --fine F --vdd-before V --vdd-after V` runs the ring alone, without the logic. The ring is preset and settled at the code with the supply at the first value, and the supply then moves in a straight line to the second over `--edge-ns` (1 ns by default). The command prints the frequency of cycle `--cycle` (4) after the step against the mean of the `--before` (10) cycles before it (`before_mhz`, `after_mhz`, `change_pct`, `drift_pct`), timed by `valtic::droop_response`, which the droop bench also uses on the transistors' edges, and the static frequencies at the code at both supplies (`static_before_mhz`, `static_after_mhz`, `static_change_pct`). It reads a table of a few bands: every band that the table holds must have both ends at the nominal supply, and a code in a band that it lacks is refused. The scenarios still require every band end of a mode.

`valtic_model step` runs the register sequence of `benches/cosim/lock_ctrl.v` with the ring held at the preset code from the start, places the ring's phase so that it is X cycles past Johnson state 0000 at the edge that loads the code, and writes f(k) from that edge with the shared `valtic::cycle_frequencies`. The reset release is placed in the first reference cycle just after the ring enters state 0000, so that the first `j[3]` edge is a rising one. `valtic_model trace` prints one cold start edge by edge, and `valtic_model tau` fits a time constant to a list of edge times.

## Benches

The `model` bench (`benches/model.py`) runs the measurement and the scenarios and prints the figures with the fitted constants (`code_tau_ns`, `bias_tau_ns`, `mode_tau_ns`, `start_delay_ns`), `model_cpu_minutes` and `cpu_minutes`. You can run it alone at one corner:

```
signoff sim signoff/valtic.toml model --corner tt
```

With `--write-table PATH` the same measurement runs outside signoff at tt on the schematic and writes the table that the logic bench reads, with a `#` line that names the command and a `# timing` line that carries the fitted constants. `tests/cases/model/table_tt.csv` was written this way.

The `logic` bench (`benches/logic_bench.sh`) runs `build/model/logic_bench` on the committed table, then `benches/logic_reset.sh`. It prints every failed check as `FAIL name: detail`, then `failures = N`, `reset_unknowns = N` and `cpu_minutes`.

| Case | Checks |
|---|---|
| Refused writes | LEVEL0 keeps 20 after writes of 15, 33, 0x0110, 0xFFFF and 0, takes 24, and STATUS ignores a write |
| Every N | cold start at N = 16 to 32 in both modes locks within 5 us and holds the mean within 0.1% over 200 cycles |
| Band edges | a target 0.2% inside each end of every band (the table scaled to put it there), adaptive mode, locks and holds within 0.1% |
| Relock at odd N | every change among N = 17, 23 and 31 in both modes relocks within 1.5 us |
| Lasting drop | 90 mV drop with a 1 ns edge in adaptive mode at N = 16 and 32: no `lol`, lock kept, the mean of the last 100 of 1,500 cycles within 1% of target |
| Stopped ring | the ring stops after lock at N = 24: `lock` falls, `lol` rises within 5 reference edges, `clk_en` falls |
| Calibration failure | dead ring, N = 32 with the table scaled by 0.4, N = 16 with the table scaled by 2.6: `cal_fail` high, `lock` and `clk_en` low |

Every case also checks that `clk_out` is never more than 1% above target while `clk_en` is high and that it has no edge while `clk_en` is low.

## Tests

`make -C model test` runs the measurement tests and the model tests (`tests/model/test_model.cpp`) and ends with one line that sums them. The model tests cover the settling time on an exponential with a known answer from both sides and at two tolerances, a late excursion above and below, a last cycle outside, the worst of a set in every order, f(k) of a steady ring, the phase and frequency two time constants after a step, the time constant fitted back from the ring's edges in both directions, the tuning table's weights and supply slope, the bow of a bowed span (every code returned, no step at the carry from 15 to 16) and the bow of one bit read apart, a swapped pair of fine bits, the `step` command on the committed table, a table of one band (its supply slope, another band refused, a band without its upper end refused, and the same table refused where every band is needed), the `droop` command on that table (the static change of both modes reached by a fast ring at the fourth cycle, part of it by a slow ring and more of it four cycles later, a rising supply), and garbled or missing input, which must fail.

## Results

Figures of the `model` bench from `.ci/run` in a fresh clone of 61f8f59 (the output buffer of PMOS inputs, a relative tolerance of 5e-4 in the tuning deck), on the schematic of every block, each with the constants that the same run fitted.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `longterm_err_pct` | 0.0228 | 0.0245 | 0.0157 | at most 0.1 |
| `coldstart_us` | 3.16 | 3.28 | 3.56 | at most 5 |
| `relock_adaptive_us` | 0.08 | 0.08 | 0.08 | at most 1.5 (0.8 stretch) |
| `relock_fallback_us` | 0.08 | 0.08 | 0.08 | at most 1.5 (0.8 stretch) |
| `relock_supply_away_us` | 4.08 | 5.40 | 4.04 | no row |
| `relock_stored_table_us` | 6.44 | 10.00 (never settled) | 7.64 | no row |
| `stored_temp_c` | 125 | -40 | 125 | |
| `stored_ratio_min`, `stored_ratio_max` | 0.870, 1.101 | 0.750, 1.201 | 0.796, 1.271 | |
| `clk_en_excess_pct` | 11.16 | 20.20 | 21.51 | no row |
| `clk_out_gated_edges` | 0 | 0 | 0 | no row |
| `longterm_unlocked_runs` | 0 | 0 | 0 | no row |
| `start_delay_ns` | 2.035 | 2.007 | 2.197 | |
| `bias_tau_ns` | 0.357 | 1.018 | 0.435 | |
| `code_tau_ns` | 0.488 | 0.713 | 0.529 | |
| `mode_tau_ns` | 2.239 | 2.146 | 1.963 | |
| `cpu_minutes` | 4.82 | 4.69 | 4.91 | |

The model itself takes 0.02 CPU-minutes; the rest is the ngspice transient of about 0.95 us (tt) to 1.08 us (ss_hot), with four bench runs at once on an eight-core machine. The code time constant comes from the edges after the step from fine 31 to 63 in band 4 and moved from 0.48 to 0.80 ns at tt between d32a04a and 0e94ce2, whose segments there differ in length, so the fit window sees more or less of the fine current's slow tail.

Three results are findings on the design rather than on the model. The band ends move by -25 to +27% between the ends of the temperature range (the stored ratios above; the fallback ring runs faster when hot, the adaptive one slower), so a code stored at the other temperature lies up to a band step away. The relock onto such codes takes 6.4 to 7.6 us at tt and ff_cold and does not settle within the 10 us run at ss_hot, and because `clk_en` stays high through a relock from valid codes, the tile clock runs up to 21.5% above target meanwhile (`clk_en_excess_pct` at ff_cold, which that relock sets). Codes stored at the corner supply and temperature keep the excess at a few percent. Dropping `clk_en` when the first errors after a load show a code far off would bound the excess; it changes the architecture's sequencer (step 5), so it is listed as open and not built. The other two findings follow. The tile clock runs up to 8.0% above target (ss_hot in the run of 0e94ce2) with `clk_en` high while the adaptive loop relocks onto a code stored 90 mV low, because `clk_en` stays high during a relock from valid codes; the supply is then 90 mV above the one the code was stored at, and in adaptive mode the frequency follows the supply by design. In relocks from codes stored at the corner supply it runs up to 4.1% above target, and in cold starts 1.1 to 2.0% above target for a few cycles after lock is flagged, because lock allows an error of one cycle in N (up to 6% at N = 16) and can come at the tail of the acquisition overshoot. The relock from codes stored 90 mV low (4.04 to 5.40 us in the run above) is above the 1.5 us that the relock rows ask of codes stored at the corner supply; it has no row. It is also fragile, because a single late cycle outside 0.5% sets the figure: on an earlier core, two tt tables whose points differed in the fifth digit gave 1.44 and 3.96 us. The 4.1% excess in relocks at the corner supply and the cold-start figures in this paragraph come from runs of an earlier core and were not measured again.

The `logic` bench in `.ci/run` at 61f8f59, on the committed tt table that `python3 benches/model.py --write-table` wrote at c815464 (the output buffer of PMOS inputs), ran 311 checks with 0 failures, and the reset test gave `reset_unknowns = 0`. Four of those checks load codes stored by an identical ring into the CODE words and relock onto them in both modes. At 0e94ce2, on the table written then, the bench ran 307 checks with 0 failures. On the table of an earlier ring core (band fingers of 0.65 um) the same bench failed 19 checks, which stay in the bench: `clk_out` more than 1% above target after lock in cold starts at eight N (1.06 to 1.59%), at five band edges (1.25 to 2.41%), in relock at odd N (3.05 and 3.12%), in the lasting drop at N = 16 (1.63%) and before the stopped ring (1.38%), and the band 0 bottom edge, where the loop took fine 0 as the bottom rail and searched again over and over.
