# Bias blocks

The bias chain gives the ring core two PMOS gate voltages, both referenced to the tile supply. `vband` sets the base and band sources and `vfine` sets the fine DAC sources. Each output is the gate and drain of a diode made of copies of a reference device, so a copy of that device in the ring carries the unit current by construction.

| Output | Reference device (source and body at vdd) | Unit current at tt | Diode in the bias |
|---|---|---|---|
| `vband` (from `vcg` or `vad`) | `pfet_01v8` W=4 L=0.5 nf=1 | 20 uA | two units (`vcg`), four units (`vad`) |
| `vfine` | `pfet_01v8` W=1 L=2 nf=1 | 2 uA | two units |

## Constant-gm reference (`bias_cgm`)

A beta multiplier with a 4:1 NMOS pair and a 4.3 um high-resistance poly resistor runs at 10 uA a branch, near weak inversion. The non-diode device of each half is cascoded, so the core current moves by about 0.1% for a 90 mV supply change in DC. Two small branches bias the cascodes: a narrow, long NMOS diode sets `vnc` and a narrow, long PMOS diode sets `vpc`. A cascoded NMOS mirror draws four times the core current out of the two-unit diode at `vcg`.

The start-up device pushes current from `vp` into `vn` while its gate `su` is high. A weak PMOS pulls `su` up once `en` is asserted, and `su` falls when `vnc` has risen, because the core can otherwise rest part way with its cascodes still off. While `su` is high a second device also pulls `vpc` down.

MIM capacitors tie `vp` and `vcg` to vdd and `vn` and `vnc` to ground, so that a fast supply step moves each gate node with the rail its devices are referenced to. They set the start-up time, so they are kept small.

## Supply-derived bias (`bias_adp`)

A 52.5 um high-resistance poly resistor feeds an NMOS diode from the supply (through a PMOS enable switch), so the reference current is (vdd - Vgs)/R, about 20 uA. A 4:1 NMOS mirror draws 80 uA out of the four-unit PMOS diode at `vad`. The band current therefore follows the supply and falls by about 8% for 90 mV.

Note that a resistor from `vad` to ground, the more direct form, gives 12 to 13% for 90 mV. At these current densities the band unit drops about 1.2 V, so that resistor sees only about 0.6 V. The NMOS diode leaves the resistor about 1.1 V.

A 50 fF MIM capacitor from `vad` to ground sets the first jump of `vad` in a supply step to its final share of the step (about 87%). With it the node settles within about 1 ns at tt.

## Selection (`bias_sel`)

Two transmission gates connect `vband` to `vad` (`mode` high, adaptive) or to `vcg` (`mode` low, fallback). Near 0.6 V only their NMOS halves conduct. The PMOS halves pass the supply level while the biases are disabled, so `vband` then sits at vdd.

`vfine` comes from `vcg` in both modes. One band unit at `vcg` feeds an NMOS diode, and a 5:1 NMOS mirror draws 4 uA out of the two-unit fine diode. A small inverter senses `vcg`, and when `vcg` is near vdd (reference disabled) it pulls `vfine` to vdd.

## Enable

| Signal | Level | Effect |
|---|---|---|
| `en` | low | every branch is off, and `vcg`, `vad`, `vband` and `vfine` are at vdd (1.4 nA at tt, 24 nA at ss_hot) |
| `en` | high | both biases start, `bias_adp` in about 15 ns and `bias_cgm` in about 90 ns |
| `mode` | high | `vband` follows `vad` |
| `mode` | low | `vband` follows `vcg` |

## Results

Every figure below is from the schematic and comes from `benches/bias_tb.sp`, run with `bash benches/run_deck.sh benches/bias_tb.sp CORNER`. The bench loads each chain with the ring estimate (40 band units and 32 fine units with their drains held at 0.9 V) and steps the supply from vdd+90 mV to vdd with a 1 ns edge. The load figures include the load's own channel-length modulation, about -0.7% for the step. The probe figures come from one extra unit whose source-drain voltage is held at 0.9 V, so they show the bias alone.

| Figure | tt (1.8 V, 27 C) | ss_hot (1.71 V, 125 C) | ff_cold (1.89 V, -40 C) |
|---|---|---|---|
| Band unit, adaptive, load / probe (uA) | 19.4 / 19.4 | 16.3 / 16.4 | 23.5 / 23.4 |
| Band unit, fallback, load / probe (uA) | 20.0 / 20.0 | 22.8 / 22.9 | 18.3 / 18.3 |
| Fine unit, both modes (uA) | 2.00 | 2.26 | 1.88 |
| Adaptive step, load, final (%) | -8.8 | -8.9 | -8.7 |
| Adaptive step, probe, final / 2 ns / 4 ns / 10 ns (%) | -8.2 / -7.9 / -8.1 / -8.2 | -8.2 / -7.5 / -7.9 / -8.2 | -8.0 / -7.9 / -8.0 / -8.0 |
| Fallback step, load, final / 2 ns / 4 ns / 10 ns (%) | -0.90 / -2.6 / -2.6 / -2.3 | -1.13 / -2.4 / -2.5 / -2.5 | -0.92 / -3.0 / -2.9 / -2.5 |
| Fallback step, probe, final / 2 ns / 4 ns / 10 ns (%) | -0.18 / -1.9 / -1.9 / -1.6 | -0.40 / -1.7 / -1.8 / -1.7 | -0.17 / -2.2 / -2.2 / -1.7 |
| Fine unit step, final (%) | -1.7 | -1.7 | -1.9 |
| `vband` settling to 1%, adaptive / fallback (ns) | 1.3 / 22 | 3.0 / 27 | 1.0 / 19 |
| Start-up after `en`, adaptive / fallback (ns) | 14 / 91 | 18 / 103 | 11 / 77 |
| Supply current of the three blocks (uA) | 202 | 197 | 218 |
| Bias power (uW) | 364 | 338 | 411 |

The step times count from the start of the 1 ns edge. Both chains of the bench carry all three blocks, so the supply current is that of one chain.

## Limits of this version

- In fallback mode the band current dips by about 2% in the first 10 ns of the step and recovers over some tens of ns, against a target of about 1%. The dip comes from the lag of `vcg` behind the supply (ground-referenced capacitance on the node) and from the core and the `vnc` node, whose recovery is slow. The final change is 0.2 to 0.4%.
- The fine current falls 1.7% for the step in both modes. The band unit that feeds its mirror and the NMOS mirror are not cascoded.
- The two modes agree within 1% at tt, but the adaptive current is 28% below the constant-gm one at ss_hot and 28% above it at ff_cold. The resistor corner and the lower supply both pull the adaptive current down at ss_hot, while the constant-gm current rises with temperature. The controller stores codes for each mode, so this costs range and no accuracy.
- Adaptive settling at ss_hot is 3.0 ns, because the 50 fF shaping capacitor is set for tt.
- Start-up of the constant-gm reference at ss_hot is 103 ns.

## Model caveats

Without `.option wnflag=1`, the kit's `pfet_01v8` selects its parameter bin by the total width and evaluates it at the finger width. The bench runner sets that option, so the table above bins every device on its finger width. At L=2, several devices with totals between about 1.7 and 7 um in two or more fingers (W=4 nf=4 among them) stop ngspice with a negative Vsat, u0 or Dsub, and 32 fine units drawn as W=32 nf=8 carry 1.38 uA each where the W=1 unit carries 2.0 uA (the bench prints this as `fine_load_unit_ua`, 1.43 uA with the option). At L=0.5 a band unit drawn with 2 um fingers carries about 8% more than the W=4 nf=1 unit at the same gate voltage. The blocks here use finger widths and totals that match their reference devices.

The `res_xhigh_po` model carries its body resistance as a voltage-dependent expression, and ngspice then ignores its temperature coefficient. The blocks use `res_high_po`, whose temperature coefficient is applied.
