# cml_to_cmos: edge offset under mismatch

The converter is an NMOS pair (6 um by 0.5 um) with a 300 uA tail into an lvt PMOS mirror, followed by two inverters. The rising output edge follows the mirror pulling the amp node up, so the edge is set by a slew, and any error in the mirror's current moves it in time. That makes the mirror the largest source of edge offset, well ahead of the input pair.

## How it is measured

The converter bench runs the divider with its two lane buffers and eight converters: the four of the chip and a twin of each on the same inputs. Each converter output drives a kit inv_4 and 15 fF. The difference between a converter and its twin, averaged over 12 cycles, holds only the two converters' own mismatch, so the sigma of one converter is the sigma of those differences over the square root of two. We run it over 30 fixed seeds at typical:

```
signoff sim signoff/plumb_edge.toml converter --corner tt_27C_1v80 --samples 30 --out build/sim/converter
```

The bench prints twin0_ps to twin3_ps, the four spacings of the phases, the delay from the I crossing to ph0, the power of one converter and its own CPU time (11 to 14 s a run). `make phases-mismatch` runs these 30 samples beside the phases bench's and scripts/phases_mismatch.py takes the sigma. It removes each twin position's mean over the samples first, because the four positions do not sit at exactly zero at nominal, and pools the 120 differences.

Note that the twins must go on all four converters. With twins on I and Q only, the extra in_p load on i_p and q_p skewed the spacings by 2 ps at nominal.

## Results

All figures are from the schematic with estimated wire loads, converter bench, tt_27C_1v80, 30 samples (3.7 CPU minutes for the 30).

| Figure | First cut | Now |
|---|---|---|
| Edge offset of one converter, sigma | 2.63 ps | 1.64 ps |
| Delay, I crossing to ph0 | 188 ps | 154 ps |
| Power of one converter | 0.70 mW | 0.79 mW |
| Worst spacing error over the samples | 14.0 ps | 13.8 ps |
| Difference of two phases, sigma, divider and converters | 5.5 ps | 4.9 ps |

The same 30 seeds rerun through scripts/phases_mismatch.py give 1.80 ps for one converter and 4.51 ps for the difference of two phases, where the hand count above gave 1.64 and 4.9 ps. The script removes each position's mean before pooling, and we take its figures from here on.

At the other corners, without mismatch, the converter bench gives a delay of 221 ps and 0.64 mW at ss_125C_1v71, and 109 ps and 0.98 mW at ff_n40C_1v89.

The main gain came from drawing the mirror and the tail as single wide devices (see the note on mirror fingers). The first inverter got a lower threshold (W 3 and 2 um), so the amp node slews a shorter way before the edge, and the output inverter was widened to 8 and 4 um.

From simulated sensitivities (a 10 mV shift on each gate in turn) and the kit's matching constants, the estimated shares of the 1.64 ps are about 1.1 and 1.25 ps for the two mirror devices, 0.45 and 0.3 ps for the input pair, 0.5 ps for the first inverter's NMOS and under 0.25 ps for each of the rest. This is an estimate from threshold mismatch alone.

## What did not work

These were tried and dropped, each checked by the same sensitivities or by 10 samples of the bench:

| Change | Result |
|---|---|
| Resistor-loaded stage ahead of the pair, then a second resistor-loaded stage into the inverters | 4.8 ps (10 samples), the inverters see a single-ended level that moves with every tail and resistor |
| Level-shifting resistor stage, then the pair into a regular-Vt PMOS mirror | 2.64 ps (30 samples), 1.03 mW, 250 ps delay |
| Regular-Vt mirror without the level shift | the mirror node falls to 0.64 V and the pair goes into triode, 275 ps delay |
| Feedback resistor around the first inverter (20 and 5 kohm) | no gain at 20 kohm, worse at 5 kohm |
| Mirror W 24 um or L 0.7 um, or a 450 uA tail | no gain, the mirror's gm over current or its capacitance grows as fast as its matching improves |

So we do not reach 1 ps within this topology, and more current alone does not buy it. Scaling the whole converter, input pair included, would cut the offset by the square root of the factor, but it loads the divider's 480 ohm outputs by the same factor. Reaching 1 ps from 1.80 ps at typical takes a factor of 3.2 in area and current, about 7 mW more for the four converters, while a 10 % rise of the vdda and vddd current is at most 2.7 mW (the loop bench draws 26.95 mW from all four pins at typical). At ss_125C_1v71 the same devices give 5.0 ps, so sizing for matching is out of reach by a wide margin.

## What the DTC must cover

We take the pedestal route of the design review's T7: the DTC's pedestal must cover 3 sigma of the difference of two feedback edges, at each corner. The feedback edge of pointer k carries the phase error of ph_k (divider, lane buffer load and converter) and the delay of its own path through the selector to fb. The LMS trims o_k against phase 0, so a phase that comes late against ph0 needs a code below the pedestal, and the pedestal must hold the latest such phase.

The figures below are from the schematic with estimated wire loads, after div2_cml and cml_buffer got mult on their multi-finger devices (see the note on multiplier mismatch). The phase part comes from the converter bench over 30 seeds at each corner. The selector part comes from the phases bench's short run over the seven seeds that ran at typical (doc/phases-mismatch.md), and is added unscaled at the other corners, because the phases bench has no samples there. The phases bench's own seven samples put two phases 2.70 ps sigma apart, below the converter bench's 3.77 ps, so we take the larger. The delay per code is the pedestal's 10 ps over its code in the dtc bench (28, 16 and 63).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Edge offset of one converter, sigma (ps) | 1.80 | 4.98 | 1.19 |
| Difference of two phases, sigma, converter bench (ps) | 3.77 | 10.53 | 2.24 |
| Difference of two selector paths, sigma, phases bench at typical (ps) | 1.80 | 1.80 | 1.80 |
| Difference of two feedback edges, sigma (ps) | 4.18 | 10.68 | 2.88 |
| Latest phase against ph0, mean plus 3 sigma (ps) | 11.6 | 32.9 | 8.3 |
| Earliest phase against ph0, mean plus 3 sigma (ps) | 13.3 | 34.9 | 9.7 |
| DTC delay per code near code 0, dtc bench (ps) | 0.357 | 0.625 | 0.206 |
| Pedestal needed (codes) | 33 | 53 | 41 |

A slow die needs the most, because the same threshold draws give 2.8 times the edge offset at ss_125C_1v71 that they give at typical (the twins of the two corners correlate at 0.95 seed by seed). These runs fed the tails from the res_high_po stand-in of that time (about 38 uA a unit at ss_125C_1v71); the bias cell's vbn leg, the same circuit with a shorter resistor and a switch, gives 40.0 uA there, and the runs have not been repeated on it. A pedestal held in codes grows in time with the DTC's delay per code, so one code serves every corner: 53 codes covers all three, which is 18.9 ps at typical, 33.1 ps at the slow corner and 10.9 ps at the fast corner at the delay per code near code 0 above (schematic), and about 22.9, 41.0 and 12.6 ps as 53/1023 of the drawn DTC's range (442.2, 791.7 and 243.7 ps, dtc bench, extracted). The PEDESTAL register now resets to 53 codes, and the model bench starts the logic with the same value at every corner. Before, the reset value of 40 codes covered typical only, and the model's 10 ps only the fast corner.

At the top of the range, 53 codes plus 174 ps plus the earliest phase's 9.7 ps come to 195 ps at ff_n40C_1v89, inside the 212.4 ps that the dtc bench gives there (the margin asked in T3 is the DTC's own item). The offsets stay within about 56 codes at every corner, well inside their 8 bits.
