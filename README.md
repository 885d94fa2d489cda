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

RESULTS_TABLE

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

`bash .ci/run` does both from a clean build, then prints the pending list. While you design, run one bench at one corner with `signoff sim signoff/valtic.toml lock --corner tt`, and a block's own bench with `bash benches/run_deck.sh benches/ring_tb.sp tt`. `make plots` redraws the datasheet plots (it needs `matplotlib`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | hand-written SPICE subcircuits, one block a file, and `valtic_analog.sp`, which wires them |
| `rtl/` | the control logic, one module a file |
| `model/` | C++ measurement library and the `valtic_measure` tool |
| `benches/` | block benches, the lock bench (`lock.py` with its decks in `lock/`), the behavioural loop and the co-simulation wrapper |
| `tests/` | measurement tests, logic testbenches, test cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, failure notes, block notes and plots |
