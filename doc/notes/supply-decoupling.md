# On-chip decoupling and the package

Every supply pin of the IP, and its ground, reaches the board through 1 nH and 0.2 ohm (`package_supply` and `package_ground` in `benches/package.spice`). A bare MOS decap on such a pin forms a series resonance near 2 GHz whose only loss is the 0.2 ohm, so a load step rings for about a reference period. The detector and the DTC would then see a supply that depends on what happened one edge earlier.

`decap_mos` is therefore about 20 pF of nfet_01v8 gate (near three times the area of the old 7 pF cell) behind a 10 ohm res_generic_po (W 5 um, L 1 um). The resistor sits near the package impedance sqrt(1 nH / 20 pF), which gives a damping factor near 0.7. Every rail in `plumb_edge` and every `package_supply` carries one. The DTC keeps its own local decap of the same design.

## Step test

The decap bench (benches/decap.sp, `make decap`) steps a 9.4 mA load onto two packaged rails at once through a poly load and a kit switch. One rail has the damped decap, the other the old bare 7 pF one, and both carry about 3 pF of undamped block capacitance. A rail counts as settled once it stays within 2 mV of its final value.

| Figure (decap bench, tt_27C_1v80, schematic) | Damped | Bare 7 pF |
|---|---|---|
| Largest droop | 69.7 mV | 107.6 mV |
| Settled within 2 mV after | 2.05 ns | 9.48 ns |

The damped rail settles well inside the 10 ns reference period. The bare one is still ringing near the end of the period, which is the case the review found.
