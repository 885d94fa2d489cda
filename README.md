# VALTIC

VALTIC is the adaptive clock of one tile of a many-tile SKY130 processor. It runs from 400 to 800 MHz at N times a 25 MHz reference (N from 16 to 32), from the tile's own 1.8 V supply (plus or minus 5%, -40 to 125 C). The oscillator is a three-stage differential ring of dual-delay cells with negative skewed delay, tuned by injected current: a base source, four binary-weighted band sources and a 6-bit fine DAC. A frequency-locked loop in SystemVerilog counts every ring cycle against the reference and integrates the error into the fine code. In adaptive mode the band current follows the tile supply, so the period stretches when the supply droops. In fallback mode a constant-gm reference holds the frequency.

If you integrate the IP, read the datasheet, `doc/datasheet.md`. It covers the pins, the registers, the start-up and level-change sequences and the electrical characteristics, and `make datasheet RUN=build/signoff/valtic COMMIT=HASH` generates it from a sign-off run and its template `doc/datasheet.in.md`.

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

Every figure below is from the schematic with junction areas and estimated wire loads, from the extracted ring core with the other blocks as schematics, or from the event-driven model, as the last column says. Each names its run: `.ci/run` at 61f8f59 is the whole CI run in a fresh clone of that commit, whose `signoff run` ran each bench at each corner; a block bench is `bash benches/run_deck.sh benches/NAME.sp CORNER`. The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which `.ci/run` prints with the CPU minutes of every bench run.

| Figure | tt | ss_hot | ff_cold | Limit | Source and run |
|---|---|---|---|---|---|
| Locked mean frequency error at 800 MHz, last 32 reference cycles (%) | 0.08 | 0.17 | 0.23 | at most 1 | schematic, `lock`, `.ci/run` at 61f8f59 |
| Model against transistors on the frequency step, first 32 cycles (%) | 5.4 | 13.0 | 7.7 | at most 20 | model and schematic, `lock`, `.ci/run` at 61f8f59 |
| Supply power of the analog blocks, locked at 800 MHz (mW) | 1.67 | 1.76 | 1.76 | at most 7.5 (tt) | schematic, `lock`, `.ci/run` at 61f8f59 |
| Lowest frequency, adaptive and fallback (MHz) | 303.1, 301.1 | 239.7, 298.4 | 378.6, 308.8 | at most 400 | schematic, `tuning`, `.ci/run` at 61f8f59 |
| Highest frequency, adaptive and fallback (MHz) | 1135.1, 1132.8 | 888.9, 1014.7 | 1425.7, 1247.4 | at least 800 | schematic, `tuning`, `.ci/run` at 61f8f59 |
| Least band overlap, adaptive and fallback (%) | 26.8, 27.7 | 27.1, 27.6 | 27.0, 28.1 | at least 20 | schematic, `tuning`, `.ci/run` at 61f8f59 |
| Least band overlap over 5 mismatch samples, adaptive and fallback (%) | 23.7, 24.6 | | | at least 20 | schematic, `tuning`, `.ci/run` at 61f8f59 |
| Fine LSB at 400 MHz, adaptive and fallback (%) | 0.393, 0.392 | 0.367, 0.353 | 0.444, 0.426 | (design target 0.45) | schematic, `tuning`, `.ci/run` at 61f8f59 |
| Long-term frequency error over 1,000 reference cycles, every N, both modes (%) | 0.023 | 0.025 | 0.016 | at most 0.1 | model, `model`, `.ci/run` at 61f8f59 |
| Relock from stored codes, adaptive and fallback (us) | 0.08, 0.08 | 0.08, 0.08 | 0.08, 0.08 | at most 1.5 | model, `model`, `.ci/run` at 61f8f59 |
| Relock from codes stored 90 mV low, adaptive (us) | 4.08 | 5.40 | 4.04 | (no row) | model, `model`, `.ci/run` at 61f8f59 |
| Relock from codes stored at the other end of the temperature range, both modes (us) | 6.44 | 10.0 (never settled) | 7.64 | (no row) | model on a scaled table, `model`, `.ci/run` at 61f8f59 |
| Cold start with band search, every N, both modes (us) | 3.16 | 3.28 | 3.56 | at most 5 | model, `model`, `.ci/run` at 61f8f59 |
| Period jitter at 800 MHz, adaptive and fallback, estimate from simulated sensitivities and device noise (ps rms) | 1.32, 2.14 | 1.18, 1.70 | 1.38, 2.35 | at most 6 | extracted core, `jitter`, `signoff sim` at bfbdf89 |
| Logic bench failures around the model, reset unknowns in Icarus | 0, 0 | | | 0, 0 | `logic`, `.ci/run` at 61f8f59 |
| Fourth-cycle fall for a 90 mV, 1 ns supply step at 800 MHz, adaptive (%) | 4.80 | 4.75 | 5.04 | at least 3 | extracted ring core, `droop`, `signoff sim` at 4b84c7d |
| Fourth-cycle change for the same step, fallback, magnitude (%) | 1.10 | 1.49 | 1.14 | at most 2 | extracted ring core, `droop`, `signoff sim` at 4b84c7d |
| The same two figures from the model, adaptive and fallback (%) | 4.57, 0.89 | 4.43, 1.07 | 5.03, 0.83 | | model on the bench's own points, `droop`, `signoff sim` at 4b84c7d |
| Logic testbench checks passed, failed | 16481, 0 | | | | `make -C tests/rtl test`, `.ci/run` at 61f8f59 |
| Routed logic: violations after detailed routing, setup and hold slack at the slow and fast corners with 5% derate (ns) | 0, 1.18, 0.11 | | | 0, at least 0, at least 0 | OpenROAD flow, `flow`, `.ci/run` at aa0d523 |
| Routed logic power at N = 32, typical library (mW) | 1.39 | | | at most 0.5 (not met) | OpenROAD flow, `flow`, `.ci/run` at aa0d523 |
| CPU minutes of the bench run (lock, model, tuning) | 8.5, 4.8, 5.2 | 7.7, 4.7, 5.5 | 9.8, 4.9, 5.6 | | `.ci/run` at 61f8f59, four runs at once on eight cores |

The plots in `doc/plots/` are made by `make plots` (schematic): the tuning curves of every band in both modes at tt from the sweep that the script runs, and the lock transient at tt with the model beside it, from the `lock` bench run at tt of d32a04a. The phase noise by source at tt is an estimate from the impulse sensitivity and `.noise`, from the `jitter` bench run at tt of bfbdf89 (ring core notes, section Jitter).

![Lock transient at tt](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

## Getting started

You need the tools of this machine kind on the PATH: ngspice 45 (with `vlnggen`), Verilator, Icarus Verilog, Yosys, g++, GNU make, Python 3, the SKY130 PDK under `$PDK_ROOT` (`sky130A`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and KLayout (for the logic flow, `make flow`), and `signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

Build everything and run the main job, the sign-off of every row:

```
make all && signoff run signoff/valtic.toml
```

Run the tests (measurement code, jitter measurement, model, logic testbenches and the datasheet generator; `make -C model test-jitter` runs the jitter measurement tests alone):

```
make test
```

`bash .ci/run` does both from a clean build, then prints each bench run's CPU minutes and the pending list. It lets `signoff` run at most four benches at once, because on a shared machine eight at once spent up to three times the CPU time (failure notes, Bench CPU time on a busy machine). While you design, run one bench at one corner with `signoff sim signoff/valtic.toml lock --corner tt`, and a block's own bench with `bash benches/run_deck.sh benches/bias_tb.sp tt`. `make crossings` runs the block benches and the droop bench once at the crossings of the supply, temperature and process ranges (outside CI). `make plots` redraws the plots in `doc/plots/` (it needs `matplotlib`, for example from `pip install matplotlib`). It runs a tuning sweep of every band at five fine codes in both modes at tt (two ngspice processes of about 1.2 us of transient each), takes the lock transient from the last lock bench run at tt and the phase noise from the last jitter bench run at tt (`python3 doc/plots/make_plots.py phase_noise` draws that plot alone).

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | hand-written SPICE subcircuits, one block a file, and `valtic_analog.sp`, which wires them |
| `rtl/` | the control logic, one module a file |
| `model/` | C++ measurement library, the `valtic_measure` tool and the event-driven model `valtic_model` around the Verilated logic |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the logic, its step hooks and the script that runs it and prints the routed figures |
| `benches/` | block benches, the deck writer (`deck.py`), the tuning, jitter, model, lock and logic benches, the crossings run and the co-simulation wrapper |
| `tests/` | measurement and model tests, logic testbenches, the model-closed logic bench, test cases and fault patches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet (`datasheet.md`, generated by `datasheet.py` from `datasheet.in.md`), design review table (`design_review.rst`), failure notes (`failures.rst`), block design notes (`notes/`) and plots (`plots/`) |
