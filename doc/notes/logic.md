# Loop logic

`valtic_ctrl` is the loop core of the clock controller. It counts every oscillator cycle on both edges of `j[3]`, joins the counts with the sampled Johnson phase into a frequency error e(k) each reference cycle, integrates e(k) into the fine code, flags lock, and steps through a minimal start-up and relock sequence. It is written for `sky130_fd_sc_hd`, one module a file under `rtl/`.

| File | Module | Function |
|---|---|---|
| `valtic_ctrl.sv` | `valtic_ctrl` | top, reset release, wiring |
| `gray_counter.sv` | `gray_counter` | 6-bit counter with registered Gray output, used once on each edge of `j[3]` |
| `synchroniser.sv` | `synchroniser` | two-flop synchroniser, also used as the reset synchroniser of each domain |
| `frequency_detector.sv` | `frequency_detector` | join of the two counts and the Johnson phase, e(k) |
| `loop_integrator.sv` | `loop_integrator` | accumulator with 6 integer and 4 fraction bits, hold after a load |
| `lock_detector.sv` | `lock_detector` | lock test over the last 8 errors |
| `register_block.sv` | `register_block` | register file and read mux |
| `sequencer.sv` | `sequencer` | enable, settling wait, code loads, band register |

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| `clk_ref`, `rst_n` | in | 1 | 25 MHz reference, asynchronous reset with synchronous release |
| `j` | in | 4 | `div8` Johnson state, `j[3]` clocks the two counters |
| `reg_addr`, `reg_wdata`, `reg_we` | in | 5, 16, 1 | register write port, written on the rising `clk_ref` edge |
| `reg_rdata` | out | 16 | read data, combinational from `reg_addr` |
| `band`, `fine` | out | 4, 6 | DAC codes, registered in the `clk_ref` domain |
| `mode`, `en`, `clk_en` | out | 1 | bias mode (1 adaptive), analog enable, tile clock enable |
| `lock`, `lol`, `cal_fail` | out | 1 | status |

## Clocks and reset

There are three clock domains: `clk_ref`, the rising edge of `j[3]` and the falling edge of `j[3]`. Reset is asserted asynchronously in all three and released through a two-flop synchroniser in each. The counter domains therefore leave reset on the second edge of their own clock after the ring starts, so each counter misses its first two edges. Because `div8` leaves reset at 0000, the first `j[3]` edge is a rising one and both counters miss the same span of eight oscillator cycles. The joined count is then 16 below the true count, which no difference can see.

## Frequency detector

The Johnson state and both Gray counts are sampled by two-flop synchronisers on the same `clk_ref` edges. Sampled phases p = 0 to 7 are the codes 0000, 0001, 0011, 0111, 1111, 1110, 1100 and 1000. `j[3]` rises between p = 3 and 4 and falls between p = 7 and 0. With Cr and Cf the rising and falling counts, the full count is:

| Sampled phase | Copy used | C(k) |
|---|---|---|
| 2 to 5 | falling | 8 Cf + p |
| 6, 7 | rising | 8 (Cr - 1) + p |
| 0, 1 | rising | 8 Cr + p |

These formulas were checked against the sequence from reset. A sampled phase p means that the true time since the last `j[3]` fall lies between p and p + 2 oscillator cycles. The copy chosen for each phase last changed at least 1.4 cycles before the sample and next changes at least one cycle after it, with counter clock-to-output delays up to 0.6 of a cycle. A copy that is changing at the sample is never used.

C(k) is 9 bits wide and e(k) = N - (C(k) - C(k-1)) is taken modulo 512, with the difference read as signed. That covers up to 255 cycles a reference period (6.4 GHz), far beyond the band-search trials. Counts are never cleared, so the residue carries from one reference cycle to the next.

The sample taken at edge k gives an error registered at edge k + 2, and `fine` moves at edge k + 3. That is the three cycles of latency assumed in the stability bound of the architecture (section Integrator and gains).

After a code load or a change of N at edge L, the sample of edge L + 1 is the new base, so the first error covers the reference cycle from L + 1 to L + 2. It is registered at edge L + 4 and integrated at edge L + 5, exactly when the four-cycle hold ends. No count taken before the load reaches the integrator (design review finding R4).

A sampled code that is not a Johnson state gives no error. The next valid sample becomes the new base, so one reference cycle of residue is dropped, and STATUS bit 13 is set until `enable` is cleared.

## Integrator and lock

The accumulator holds 6 integer and 4 fraction bits and adds Ki times e(k) on every valid error while the loop runs. Ki is an unsigned number with 4 fraction bits. The sum is saturated at 0 and at 63 + 15/16, and `fine` is the integer part. A positive error (slow ring) raises `fine`. The accumulator is not updated for 4 reference cycles after a load or a change of N.

Lock is flagged when the last 8 valid errors are each within plus or minus 1 and their sum is within plus or minus 1 (design review finding R3). Lock selects the tracking gain in place of the acquisition gain. It stays set until `enable` is cleared, reset, or a level without a valid code is selected. A load after a level or mode change restarts the 8-error window but keeps lock.

## Sequencer

| State | Entered | Action |
|---|---|---|
| idle | reset, or `enable` low | `en`, `clk_en` and `lock` low, `band` and `fine` held |
| settle | `enable` high | `en` high for 8 reference cycles |
| wait | no valid code for the current level and mode | codes held, integrator stopped, lock cleared |
| run | a valid code loaded | acquisition gain until lock, then tracking |

A load copies the band and the fine code with its fraction from the CODE word of the current level and mode, holds the integrator and restarts the count difference. It happens when the settling wait ends, when a code becomes valid in the wait state, and when the level or mode changes in the run state. `mode` follows CTRL directly and `clk_en` follows `lock`.

The loss-of-lock detector, the band search, the rail-driven band step and the storing of the tracking mean are not in this logic yet. `lol` and `cal_fail` are tied low, and SEARCH is a plain register that nothing reads.

Two rules bind those steps when they are built (design review S1 and S2):

- In adaptive mode a fine code held at the top rail with a slow clock counts as a droop only for a bounded time. After it, the band steps as in fallback mode. At band 15, or when the count shows a stopped ring, `lock` falls and `lol` rises.
- After a code load the acquisition gain is used while the error exceeds a small threshold, and the gain then steps down to tracking, so that a code stored at another supply or temperature still relocks within 1.5 us.

## Registers

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0x00 | CTRL | [0] enable, [1] mode (1 adaptive), [4:2] level | 0x0002 |
| 0x01 | GAIN | [7:0] acquisition Ki, [15:8] tracking Ki, 4 fraction bits | 0x0840 |
| 0x02 | SEARCH | [5:0] search fine code, [13:8] band step in fine codes | 0x2D09 |
| 0x03 | STATUS (read only) | [0] lock, [1] lol, [2] cal_fail, [6:3] band, [12:7] fine, [13] Johnson code fault | 0x0000 |
| 0x08 to 0x0F | LEVEL0 to LEVEL7 | [5:0] N | 32 |
| 0x10 to 0x1F | CODE, at 0x10 + 2 level + mode | [15] valid, [13:10] band, [9:0] fine with 4 fraction bits | 0 |

A LEVEL write is accepted only when the whole 16-bit value lies between 16 and 32. Any other value, including one whose low 6 bits are legal, leaves the register unchanged. Unused bits read as zero, and addresses 0x04 to 0x07 read as zero.

## Co-simulation wrapper

`benches/cosim/lock_ctrl.v` wraps `valtic_ctrl` for ngspice's `d_cosim` with one 16-bit input vector and one 16-bit output vector. Once the reset release has passed the synchroniser, on the fourth `clk_ref` edge after `rst_n` rises, it writes the CODE word of level 0 in adaptive mode from the preset pins, then LEVEL0 = 32, then CTRL = 0x0003, and leaves the logic alone. `en` rises one cycle after the CTRL write and the preset codes load 8 cycles later. The wrapper has no delays and needs no `--timing`. Build it in a folder of your own:

```
ngspice vlnggen /path/to/benches/cosim/lock_ctrl.v /path/to/rtl/*.sv
```

This writes `lock_ctrl.so` in the current folder. Bit 15 is the first node of each vector on the `d_cosim` instance line.

| Bit | `din` | `dout` |
|---|---|---|
| 15 | `clk_ref` | `band[3]` |
| 14 | `rst_n` | `band[2]` |
| 13 to 10 | `j[3]` to `j[0]` | `band[1]`, `band[0]`, `fine[5]`, `fine[4]` |
| 9 to 6 | preset band [3:0] | `fine[3]` to `fine[0]` |
| 5 to 0 | preset fine [5:0] | `mode`, `en`, `clk_en`, `lock`, tracking gain in use, Johnson code fault |

## Tests

Run `make -C tests/rtl`. It lints `rtl/` with `verilator --lint-only -Wall`, maps it with Yosys (`read_slang`, `synth -top valtic_ctrl`), then builds and runs each testbench with `verilator --binary --timing` on one job. Every testbench ends with a line `N passed, N failed` and exits non-zero when a check fails, and the last line of the run sums them. Builds go to `build/rtl/`.

| Testbench | Covers | Checks |
|---|---|---|
| `detector_tb` | counters, synchronisers and detector against a counted behavioural ring and Johnson divider: N = 17, 24 and 32, ring at N, N + 0.4 and N - 0.3, counter clock-to-output delay 0 to 0.6 cycle, Johnson sample skew 0 to 0.95 cycle, 32 reference phases; one invalid sample; a divider started with `j[3]` high | 13881 |
| `integrator_tb` | hold after a load and after a change of N, ramps at Ki = 4 and 1/2, saturation at 0 and 63 | 38 |
| `lock_tb` | slewing sequences (1,1,1,1,0,0,0,0) do not lock, settled ones lock on the eighth error, clear and restart | 12 |
| `registers_tb` | reset values, refused LEVEL values, CODE fields, code load timing, stopped ring, wait state, disable | 86 |
| `loop_tb` | closed loop on a behavioural ring: lock from 3% off at N = 32, relock to N = 20 and N = 17 from stored codes, wait state, disable | 14 |

All 14031 checks passed. Each error was exact with zero Johnson skew and within one cycle with skew, and the sum of the errors matched N times the sample count minus the true cycles within one cycle. The detector's counter front end is wired in `detector_tb` as in the top, because the top has no port through which a counter delay could be applied. The closed loop locked 25 reference cycles after enable, and counted exactly 32 x 200, 20 x 200 and 16999 for 17 x 1000 oscillator cycles in tracking. The wrapper library was built with the command above and loaded in an ngspice smoke run, where `en` rose 260 ns after `rst_n` and `band` took the preset value 320 ns later.

Yosys maps the logic to 2639 generic cells, 460 of them flip-flops. Icarus (`iverilog -g2012`) compiles `rtl/` and notes only that some `always_comb` blocks are sensitive to whole vectors.

## Divider started with j[3] high

The join assumes that the first `j[3]` edge after reset is a rising one. A divider that came up with `j[3]` high and no reset makes the rising count one lower, relative to the falling count, than the join expects. The offset never decays, so every error computed across a change between the two copies is off by plus or minus 8 for ever. At N = 17 with the ring on frequency this hits 29 of 116 errors. At N = 24 and 32 on frequency the sample phase stays in one group and no error is wrong, but a ring 0.4 cycle off frequency gives 11 to 12 wrong errors in 116. The sum of the errors stays within 8 cycles of the truth, so the long-term mean frequency is kept, but at N = 17 the lock test can't pass. The architecture allows a self-correcting or a reset `div8` (section Analog blocks), and only one reset with the logic is safe here. If that can't be guaranteed, the detector could learn the copy offset at sampled phases 1 and 5, where both copies are stable, though the margin there is only 0.4 cycle at the largest counter delay.
