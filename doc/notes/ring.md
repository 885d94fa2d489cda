# Ring core

The oscillator is a three-stage differential ring of `dd_cell` stages with negative skewed delay, after Multiple Tuning Curve Based Wideband RC VCO Design (M. Awais, 2017), sections 2.3.1.3 and 3.2.2. The three cells share one node, `itune`, and take all of their pull-up current from it. The base, band and fine sources inject into `itune`, so the injected current sets the frequency and the ring itself never connects to `vdd`.

## Cell

Each stage has an NMOS primary pair that pulls `outn` and `outp` down, a PMOS secondary pair that pulls them up from `itune`, and a cross-coupled PMOS latch, also on `itune`. Every PMOS body sits on `itune`.

The cell is non-inverting from `inp` to `outp`. In the ring every link is crossed (`inp` takes `outn` of the stage before), so each stage inverts and the loop holds three inversions. `skp` and `skn` take `outp` and `outn` of the stage two back, which in a ring of three is the next stage. That signal is in phase with `inp` and one stage delay earlier, so the secondary PMOS starts to pull an output up before its NMOS lets go.

| Device | Type | W/L (um), fingers | Role |
|---|---|---|---|
| xn1, xn2 | nfet_01v8_lvt | 8/0.3, 4 | primary pair |
| xp3, xp4 | pfet_01v8_lvt | 4/0.35, 2 | secondary pair |
| xp5, xp6 | pfet_01v8_lvt | 8/0.35, 4 | latch |

The cell departs from the thesis in three ways.

- The latch sources are on `itune` rather than the supply, so a supply step reaches the ring only through the output resistance of the sources.
- The latch is twice as wide as the secondary pair. Without a tail, a stage is two single-ended rings coupled only through the PMOS devices. With the latch at or below the pair width, the ring settled into common-mode or half-latched states at low `itune`.
- Every ring device has a low threshold. `itune` is both the swing and the PMOS source voltage, and the band sources need about 0.3 V below the supply. Standard devices put the top code at 1.37 V of `itune` or more. The NMOS length is twice its minimum. The PMOS length is the low-threshold minimum (0.35 um, 2.3 times the core minimum).

## Current sources

All sources are `pfet_01v8` with their sources at `vdd`. Band units match the 4/0.5 band reference and fine units match the 1/2 fine reference.

| Source | W/L (um), fingers | Current at tt | Switch (pfet_01v8_lvt) |
|---|---|---|---|
| base | 13.5/0.5, 6 | 3.375 band units, about 64 uA | 10/0.35, gate `enb` |
| band 0 to 3 | 9, 18, 36, 72 / 0.5, fingers of 2.25 | 2.25 band units (about 43 uA) times 1, 2, 4, 8 | 8, 15, 30, 60 / 0.35 |
| fine 0 to 5 | 0.42/2 fingers, 1 to 32 | 1.13 uA per finger | 0.5 to 4 / 0.35 |

Each band and fine switch is driven by a NAND of its code bit and `en`, built in the core. A fine bit that is off steers its current to `vss` through an NMOS, so every fine source stays saturated and `vfine` sees the same load at every code. The dump path returns through one NMOS gated by `en`. The fine sources use 0.42 um fingers because a narrow finger carries more current per width than the 1 um unit.

The core contains 94 devices, against the limit of 150.

| Group | Devices |
|---|---|
| Three `dd_cell` | 18 |
| Enable inverter | 2 |
| Base source and switch | 2 |
| Band bits (source, switch, NAND) | 24 |
| Fine bits (source, switch, NAND, dump) | 42 |
| Fine dump return | 1 |
| Stop pull-downs (`itune`, four ring nodes) | 5 |

## Enable

While `en` is low, every source switch and the fine dump return are open, and `itune` and `outp` of every stage are pulled to `vss`, as is `outn` of the output stage. `outp` and `outn` then sit at 0 V, and the core draws only leakage. The ring starts from this state when `en` rises. Every sweep point below was started that way.

## Results

Every figure here is from the schematic with junction areas and estimated wire loads. The outputs are loaded by 6 fF (buffer input, estimated) and 5 fF of wire each. The tuning table comes from `benches/ring_tb.sp` and the other figures from `benches/ring_check_tb.sp`, run with `bash benches/run_deck.sh DECK CORNER`. The checks use the codes that run near 800 MHz (band 5, fine 34) and 400 MHz (band 1, fine 0) at tt. The same codes are used at the other corners.

Tuning at tt, in MHz:

| Band | Fine 0 | Fine 63 | MHz per LSB | Overlap with next band (%) |
|---|---|---|---|---|
| 0 | 277.0 | 453.2 | 2.80 | 31.2 |
| 1 | 398.2 | 548.2 | 2.38 | 32.4 |
| 2 | 499.6 | 633.5 | 2.13 | 33.2 |
| 3 | 589.0 | 710.6 | 1.93 | 33.6 |
| 4 | 669.7 | 782.0 | 1.78 | 34.0 |
| 5 | 743.8 | 848.6 | 1.66 | 34.4 |
| 6 | 812.5 | 910.8 | 1.56 | 34.5 |
| 7 | 876.9 | 969.8 | 1.48 | 34.8 |
| 8 | 937.4 | 1025.7 | 1.40 | 35.0 |
| 9 | 994.8 | 1079.0 | 1.34 | 35.2 |
| 10 | 1049.4 | 1129.9 | 1.28 | 35.4 |
| 11 | 1101.4 | 1178.7 | 1.23 | 35.6 |
| 12 | 1151.2 | 1225.6 | 1.18 | 35.8 |
| 13 | 1198.9 | 1270.5 | 1.14 | 36.0 |
| 14 | 1244.7 | 1313.8 | 1.10 | 36.1 |
| 15 | 1288.9 | 1355.5 | 1.06 | |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band 0 fine 0 (MHz) | 277.0 | 257.8 | 293.9 |
| Band 15 fine 63 (MHz) | 1355.5 | 1159.8 | 1536.1 |
| Fine gain of the band around 800 MHz (MHz/LSB) | 1.66 | 1.05 | 2.13 |
| Least overlap (%) | 31.2 | 19.4 | 33.8 |
| Fine LSB of band 0, over its fine 0 frequency (%) | 1.01 | 0.81 | 1.13 |
| `itune` over the sweep (V) | 0.69 to 1.22 | 0.67 to 1.27 | 0.68 to 1.15 |
| Frequency at the 800 MHz code (MHz) | 800.8 | 702.2 | 890.6 |
| Shift for a 90 mV supply drop (%) | -0.47 | -0.56 | -0.45 |
| Shift for 7.5% less band current (%) | -3.91 | -3.82 | -3.99 |
| Core power at the 800 MHz code (mW) | 0.68 | 0.62 | 0.74 |
| `outp` low and high, 800 MHz code (V) | 0.007, 0.965 | 0.012, 0.973 | 0.005, 0.936 |
| `outp` low and high, 400 MHz code (V) | 0.005, 0.765 | 0.009, 0.753 | 0.003, 0.759 |
| Core current with `en` low (uA) | 0.19 | 2.5 | 0.04 |
| Gate load on `vband` (pF) | 0.47 to 0.53 | 0.49 to 0.51 | 0.47 to 0.55 |
| Gate load on `vfine` (pF) | 0.30 to 0.33 | 0.30 to 0.35 | 0.30 to 0.31 |

`outn` has the same levels as `outp`. The outputs swing from `vss` to `itune`, so the output buffer must work from a swing of about 0.75 V at 400 MHz.

In the supply test the bias fixtures stay referenced to `vdd` with their currents held.

## Shortfalls

The frequency rises as about the 0.6 power of the injected current, because `itune` is also the swing of the ring. The fine step is therefore large in the low bands and small in the high ones. Three targets are missed for this reason.

- The fine LSB of band 0 is 1.0% of its frequency at tt (target 0.45%). At 400 MHz it is 0.6 to 0.7% at tt and 0.83% at ff_cold.
- The fine gain around 800 MHz is 1.66 MHz/LSB at tt and 2.13 MHz/LSB at ff_cold (targets 1.4 and at most 1.8). A smaller gain costs range, because the fine LSB can't be made smaller than one 0.42 um finger at L=2.
- A 7.5% drop of the band current lowers the frequency by 3.8 to 4.0% (target at least 4%).

The least overlap at ss_hot is 19.4%, in band 0 (the specification's limit is 20%). The band-to-fine current ratio shifts between corners because the 0.42 um fine finger tracks its 1 um reference less well than the band finger tracks its 4 um reference.

## Simulation note

Both decks set `.option wnflag=1`. Without it, ngspice selects the model bin of a multi-finger kit device from its total width. The currents are then wrong, and several fine-source geometries (for example W=1.68, nf=4, L=2) stop the run on invalid parameters.
