# VALTIC

VALTIC is the adaptive clock of one tile of a many-tile SKY130 processor. It runs from 400 to 800 MHz at N times a 25 MHz reference (N from 16 to 32), from the tile's own 1.8 V supply (plus or minus 5%, -40 to 125 C). The oscillator is a three-stage differential ring of dual-delay cells with negative skewed delay, tuned by injected current: a base source, four binary-weighted band sources and a 6-bit fine DAC. A frequency-locked loop in SystemVerilog counts every ring cycle against the reference and integrates the error into the fine code. In adaptive mode the band current follows the tile supply, so the period stretches when the supply droops. In fallback mode a constant-gm reference holds the frequency.

```
 vdd (tile) ──┬──────────────┬─────────────────────┬──────────────┬────────────┐
              │              │                     │              │            │
         ┌────┴─────┐   ┌────┴─────┐         ┌─────┴─────────┐ ┌──┴─────┐  ┌───┴─────┐
 en ────►│ bias_cgm │──►│ bias_sel │─vband──►│ ringcore      │►│ outbuf │─►│ div8    │
         └──────────┘ ┌►│ (mode)   │─vfine──►│ 3 x dd_cell,  │ │ d2s,   │  │ TSPC    │
         ┌──────────┐ │ └──────────┘         │ base, band    │ │ gate,  │  │ Johnson │
 en ────►│ bias_adp │─┘                      │ and fine DACs │ │ chain  │  └───┬─────┘
         └──────────┘                        └──▲─────────▲──┘ └──┬─────┘      │ j[3:0]
                                        band[3:0]   fine[5:0]     ▼ clk_out    │
                                                │         │         to tile    ▼
 clk_ref 25 MHz ─────────────────────────► ┌────┴─────────┴───────────────────────────┐
 rst_n, register port ───────────────────► │ valtic_ctrl (SystemVerilog)              │
 lock, lol, cal_fail ◄──────────────────── │ counters, synchronisers, detector,       │
                                           │ integrator, lock test, sequencer, regs   │
                                           └──────────────────────────────────────────┘
```

## Results

Every figure below is from the schematic (no block is drawn yet) with junction areas and estimated wire loads. Each names the run that made it: the lock bench figures come from the `.ci/run` run of `signoff run signoff/valtic.toml` (bench `lock`, `benches/lock.py`) on commit 63174ec, and a block bench is `bash benches/run_deck.sh benches/NAME.sp CORNER`. The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Locked mean frequency error at 800 MHz, last 32 reference cycles, loop on transistors with the logic co-simulated (%) | 0.032 | 0.051 | 0.0072 | at most 1 | lock bench |
| Supply power of the analog blocks, locked at 800 MHz (mW) | 1.79 | | | at most 7.5 | lock bench |
| CPU time of the lock bench, tuning points and loop (minutes) | 32.2 (loop 26.0) | 27.7 (loop 22.0) | 34.7 (loop 27.9) | | lock bench |
| The same, in the `.ci/run` run of commit 300b6ce (same figures otherwise) | 42.9 (loop 35.5) | 37.7 (loop 31.1) | 45.4 (loop 37.0) | | lock bench |
| Lowest and highest frequency, adaptive (band 0 fine 0, band 15 fine 63) (MHz) | 289.6, 1384.2 | 245.1, 1096.4 | 353.2, 1714.8 | at most 400, at least 800 | lock bench, tuning points of 4 periods |
| Fine gain of the band that holds 800 MHz, adaptive (MHz per code) | 1.63 | 1.17 | 2.06 | | lock bench, tuning points of 4 periods |
| Least overlap of adjacent bands, adaptive (%) | 20.9 | 31.8 | 11.4 | at least 20 | lock bench, tuning points of 4 periods |
| Band unit current change for a 90 mV supply drop, settled, adaptive and fallback (%) | -8.2, -0.18 | -8.2, -0.40 | -8.0, -0.17 | | `bias_tb` |
| Ring frequency change for a 90 mV supply drop, bias current held (%) | -0.47 | -0.56 | -0.45 | | `ring_check_tb` |
| `clk_out` duty cycle at 800 MHz (%) | 50.4 to 51.3 | 51.1 to 51.6 | 50.1 to 50.9 | | `outbuf_tb` |
| Highest working clock of `div8` (GHz) | 3.2 | 2.4 | at least 4.0 | | `div8_tb` |
| Logic testbench checks passed, failed | 14031, 0 | | | | `make test` |

The lock transient at tt and the tuning curves around 800 MHz at tt are in `doc/plots/` (made by `make plots`).

![Lock transient at tt](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

## Getting started

You need the tools of this machine kind on the PATH: ngspice 45 (with `vlnggen`), Verilator, Icarus Verilog, Yosys, g++, GNU make, Python 3, the SKY130 PDK under `$PDK_ROOT` (`sky130A`), and `signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

Build everything and run the main job, the sign-off of every row:

```
make all && signoff run signoff/valtic.toml
```

Run the tests (measurement code and logic testbenches):

```
make test
```

`bash .ci/run` does both from a clean build, then prints the pending list. While you design, run one bench at one corner with `signoff sim signoff/valtic.toml lock --corner tt`, and a block's own bench with `bash benches/run_deck.sh benches/ring_tb.sp tt`. `make plots` redraws the plots in `doc/plots/` (it needs `matplotlib`, for example from `pip install matplotlib`). It reruns a short tuning sweep at tt and takes the lock transient from the last lock bench run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | hand-written SPICE subcircuits, one block a file, and `valtic_analog.sp`, which wires them |
| `rtl/` | the control logic, one module a file |
| `model/` | C++ measurement library and the `valtic_measure` tool |
| `benches/` | block benches, the lock bench (`lock.py` with its decks in `lock/`), the behavioural loop and the co-simulation wrapper |
| `tests/` | measurement tests, logic testbenches, test cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table (`design_review.rst`), failure notes (`failures.rst`), block design notes (`notes/`) and plots (`plots/`) |
