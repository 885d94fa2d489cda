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

The lock, model and logic figures below are from the ring core before its mismatch repair (failure notes, Band overlap under mismatch); the tuning figures are from the repaired core. Every figure below is from the schematic (no block is drawn yet) with junction areas and estimated wire loads, or from the event-driven model, as the last column says. Each names its run: `signoff sim signoff/valtic.toml BENCH --corner CORNER` on the commit given, or a block bench `bash benches/run_deck.sh benches/NAME.sp CORNER`. The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which `.ci/run` prints with the CPU minutes of every bench run.

| Figure | tt | ss_hot | ff_cold | Limit | Source and run |
|---|---|---|---|---|---|
| Locked mean frequency error at 800 MHz, last 32 reference cycles (%) | 0.21 | 0.14 | | at most 1 | schematic, `lock` at d92aebc |
| Model against transistors on the frequency step, first 32 cycles (%) | 15.9 | 10.5 | | at most 20 | model and schematic, `lock` at d92aebc |
| Supply power of the analog blocks, locked at 800 MHz (mW) | 1.57 | | | at most 7.5 | schematic, `lock` at d92aebc |
| CPU time of the lock bench, whole (loop) (minutes) | 21.0 (16.4) | 19.9 (15.8) | | | `lock` at d92aebc |
| Lowest frequency, adaptive and fallback (MHz) | 299.2, 296.4 | 235.9, 295.1 | 372.5, 302.8 | at most 400 | schematic, `tuning` on the repaired core (ring notes, Tuning) |
| Highest frequency, adaptive and fallback (MHz) | 1120.1, 1123.8 | 875.3, 1007.8 | 1406.5, 1238.8 | at least 800 | schematic, `tuning` on the repaired core (ring notes, Tuning) |
| Least band overlap, adaptive and fallback (%) | 27.1, 29.8 | 24.6, 30.8 | 27.0, 29.0 | at least 20 | schematic, `tuning` on the repaired core (ring notes, Tuning) |
| Least band overlap over 5 mismatch samples, adaptive and fallback (%) | 24.2, 25.8 | | | at least 20 | schematic, `tuning` on the repaired core (ring notes, Tuning) |
| Fine LSB at 400 MHz, adaptive and fallback (%) | 0.377, 0.389 | 0.359, 0.351 | 0.447, 0.419 | (design target 0.45) | schematic, `tuning` on the repaired core (ring notes, Tuning) |
| Long-term frequency error over 1,000 reference cycles, every N, both modes (%) | 0.024 | 0.024 | | at most 0.1 | model, `model` at 8bc6e02 |
| Relock from stored codes, adaptive and fallback (us) | 0.08, 0.08 | 0.08, 0.08 | | at most 1.5 | model, `model` at 8bc6e02 |
| Relock from codes stored 90 mV low, adaptive (us) | 3.24 | 3.96 | | (no row) | model, `model` at 8bc6e02 |
| Cold start with band search, every N, both modes (us) | 3.20 | 3.24 | | at most 5 | model, `model` at 8bc6e02 |
| Logic bench failures around the model, reset unknowns in Icarus | 0, 0 | | | 0, 0 | `bash benches/logic_bench.sh` at 8bc6e02 |
| Fourth-cycle frequency change for a 90 mV supply step, adaptive and fallback (%) | -4.58, -0.77 | -4.60, -0.92 | -4.72, -1.01 | (droop rows pending) | schematic, `bias_tb` |
| Logic testbench checks passed, failed | 16481, 0 | | | | `make -C tests/rtl test` |

The lock and model figures of ff_cold are in the `.ci/run` log of every landing.

The lock transient at tt with the model beside it is in `doc/plots/` (made by `make plots` from a lock bench run of this session's lock branch). The tuning curves there still show the first loop's ring core and are not redrawn yet.

![Lock transient at tt](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

## Getting started

You need the tools of this machine kind on the PATH: ngspice 45 (with `vlnggen`), Verilator, Icarus Verilog, Yosys, g++, GNU make, Python 3, the SKY130 PDK under `$PDK_ROOT` (`sky130A`), and `signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

Build everything and run the main job, the sign-off of every row:

```
make all && signoff run signoff/valtic.toml
```

Run the tests (measurement code, model and logic testbenches):

```
make test
```

`bash .ci/run` does both from a clean build, then prints each bench run's CPU minutes and the pending list. It lets `signoff` run at most four benches at once, because on a shared machine eight at once spent up to three times the CPU time (failure notes, Bench CPU time on a busy machine). While you design, run one bench at one corner with `signoff sim signoff/valtic.toml lock --corner tt`, and a block's own bench with `bash benches/run_deck.sh benches/bias_tb.sp tt`. `make crossings` runs the block benches once at the crossings of the supply, temperature and process ranges (outside CI). `make plots` redraws the plots in `doc/plots/` (it needs `matplotlib`, for example from `pip install matplotlib`). It reruns a short tuning sweep at tt and takes the lock transient from the last lock bench run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | hand-written SPICE subcircuits, one block a file, and `valtic_analog.sp`, which wires them |
| `rtl/` | the control logic, one module a file |
| `model/` | C++ measurement library, the `valtic_measure` tool and the event-driven model `valtic_model` around the Verilated logic |
| `benches/` | block benches, the deck writer (`deck.py`), the tuning, model, lock and logic benches, the crossings run and the co-simulation wrapper |
| `tests/` | measurement and model tests, logic testbenches, the model-closed logic bench, test cases and fault patches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table (`design_review.rst`), failure notes (`failures.rst`), block design notes (`notes/`) and plots (`plots/`) |
