# cml_to_cmos: edge offset under mismatch

The converter is an NMOS pair (6 um by 0.5 um) with a 300 uA tail into an lvt PMOS mirror, followed by two inverters. The rising output edge follows the mirror pulling the amp node up, so the edge is set by a slew, and any error in the mirror's current moves it in time. That makes the mirror the largest source of edge offset, well ahead of the input pair.

## How it is measured

The converter bench runs the divider with its two lane buffers and eight converters: the four of the chip and a twin of each on the same inputs. Each converter output drives a kit inv_4 and 15 fF. The difference between a converter and its twin, averaged over 12 cycles, holds only the two converters' own mismatch, so the sigma of one converter is the sigma of those differences over the square root of two. We run it over 30 fixed seeds at typical:

```
signoff sim signoff/plumb_edge.toml converter --corner tt_27C_1v80 --samples 30 --out build/sim/converter
```

The bench prints twin0_ps to twin3_ps, the four spacings of the phases, the delay from the I crossing to ph0 and the power of one converter. Each run takes about 7 s of CPU. The sigma is then taken by hand over the 120 differences.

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

So we do not reach 1 ps within this topology, and more current alone does not buy it. Scaling the whole converter, input pair included, would cut the offset by the square root of the factor, but it loads the divider's 480 ohm outputs by the same factor.

## What the DTC must cover

The spacing of the four phases under mismatch is set more by the divider than by the converters now. Over the 30 samples the phase of ph1, ph2 and ph3 against ph0 has a sigma of 4.7, 4.7 and 6.7 ps, and the difference of any two phases 4.9 ps. The converters alone account for 2.3 ps of that (1.64 ps times the square root of two), so about 4.3 ps comes from div2_cml and the lane buffers.

The DTC pedestal must therefore cover 3 sigma of the difference of two phases, which is 14.6 ps from this run, against the 10 ps planned. With the converters alone it would be 7.0 ps.
