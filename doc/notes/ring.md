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

The base and band sources are `pfet_01v8` fingers of 0.65/0.5 um with their gates on `vband`. The band unit is five fingers and the base is sixteen, so the base is 3.2 band units and the band 0 step is 31% of the band 0 current. Band current is I(b) = Ibase + b Iunit.

The fine span is a fixed share of I(b). A replica of the band sources, a fifth of each, is switched by the same gates as the core's band switches and feeds a cascoded NMOS mirror. The mirror pulls the replica current out of a PMOS diode of 29 fine fingers (`vfg`), and each fine source is built of the same fingers, so a fine finger carries 1/29 of the replica current. The replica base has three fingers where a fifth of the core base would be 3.2, so the fine share s(b) = (63/29)(1/5)(3 + b)/(3.2 + b) runs from 0.407 in band 0 to 0.430 in band 15. The lower share in the low bands keeps the fine LSB near 400 MHz in budget, and the band 0 step of 0.31 keeps the band 0 overlap above 20% with it.

| Source | Devices (um), fingers | Current |
|---|---|---|
| base | 10.4/0.5, 16 | 3.2 band units |
| band 0 to 3 | 3.25, 6.5, 13, 26 / 0.5, fingers of 0.65 | 1, 2, 4, 8 band units |
| replica base, band 0 to 3 | 1.95/0.5, 3 and 0.65, 1.3, 2.6, 5.2 / 0.5 | a fifth of each band source, 3/16 of the base |
| NMOS mirror and its cascodes | nfet_01v8 16/1 (mirror) and 16/0.5 (cascode), 4 each | replica current, 1:1 |
| fine diode | 29/0.5, 29 | replica current |
| fine 0 to 5 | 1/0.5 fingers, 1 to 32 | 1/29 of the replica current per finger |

The core's switches are low-threshold PMOS driven by a NAND of their code bit and `en` (8, 4, 8, 16 and 32 um at L=0.35 for base and bands, 0.5 to 8 um for the fine bits). A fine bit that is off steers its current to `vss` through an NMOS, so every fine source stays saturated and `vfg` sees the same load at every code. The replica switches share the band gates and are small, because their drop only moves the replica's drain, which sits at about 0.8 V.

The NMOS mirror is a wide-swing cascode. Its cascode gates take `vfine`, which `bias_sel` now sets to about 1.1 V at tt from a quarter band unit on `vcg` into a long, narrow NMOS diode. With the mirror output cascoded, the fine current follows the replica through a supply step while `vfg` moves with `vdd`, so in fallback mode it holds as the band current does and in adaptive mode it follows the band current. The replica drains into the mirror input at about 0.66 V, which leaves it saturated at the top band and 1.71 V.

`vfine` is therefore no longer a current reference. The port name is kept because every deck and the analog top instantiate the core with it.

The core contains 110 devices, against the limit of 150.

| Group | Devices |
|---|---|
| Three `dd_cell` | 18 |
| Enable inverter | 2 |
| Base source and switch | 2 |
| Band bits (source, switch, NAND) | 24 |
| Band replica (five sources, five switches) | 10 |
| Fine reference (mirror, cascodes, diode, off switch) | 6 |
| Fine bits (source, switch, NAND, dump) | 42 |
| Fine dump return | 1 |
| Stop pull-downs (`itune`, four ring nodes) | 5 |

## Enable

While `en` is low, every source switch and the fine dump return are open, `vfg` is pulled to `vdd`, and `itune` and `outp` of every stage are pulled to `vss`, as is `outn` of the output stage. `outp` and `outn` then sit at 0 V, and the core draws only leakage.

## Tuning

RESULTS_TUNING

## Block benches

RESULTS_BLOCK

## Shortfalls

RESULTS_SHORT

## Simulation notes

`benches/run_deck.sh` writes `.option wnflag=1` into every block bench, and the deck writer of the ring-and-bias benches writes it into theirs. Without it, ngspice selects the model bin of a multi-finger kit device from its total width.

Every bench here holds `en` high from the start, so the operating point already contains both biases settled and no start-up transient is simulated. Two ring nodes are held low during the operating point to kick the ring when the transient starts. At ff_cold that operating point does not converge in ngspice unless every node has a shunt (`.option rshunt=1e12`), and without it ngspice falls back to a pseudo-transient that ran for more than ten minutes.
