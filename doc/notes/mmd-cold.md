# Modulus counter at ss, -40 C

## What was seen

At the crossing ss_n40C_1v71 (ss, -40 C, 1.71 V, resistors and capacitors high) the dtc_fb bench counted 4 fb edges in 120 ns where every other condition gives 12. The fb edges came 28.0 and 28.7 ns apart, which is 42 to 43 ph0 cycles for a count of 14. The crossings run (`make crossings`) found it, and the divider chain note lists it.

## Cause

The ring itself shifted only on every second or third ph0 edge. The flops were fine, but their clock was not. At this crossing the converters give ph0 a low time of only 160 ps (at half supply) in each 667 ps period, against 213 ps at tt_27C_1v80. The old clock buffer had two stages, and its first inverter (1.5/0.75 um, kept small because phase 0 must see the same load as the other three phases) drove the 6/3 um final stage directly. In 160 ps that inverter lifted clkn only to 1.55 V, so ck fell to 0.48 V and stayed below half supply for 106 ps. With ck that high, the three-PMOS input stage of each flop charged its x node in steps over several cycles (0.45 V, 0.85 V, 1.03 V on successive edges), and the precharge of y was as slow. Each bit therefore took two or three clocks to move.

The same buffer already ran close to this edge at the sign-off corner ss_125C_1v71, where ck fell only to 0.11 V.

The figures come from copies of the dtc_fb deck with the corner's model cards, run for 40 to 60 ns with the ring and the first flops' inner nodes written out (schematic). Times are at half supply and taken after 15 ns.

| Figure | ss_n40C_1v71 old | ss_n40C_1v71 new | ss_125C_1v71 old | ss_125C_1v71 new | tt_27C_1v80 old | tt_27C_1v80 new |
|---|---|---|---|---|---|---|
| ph0 low time (ps) | 160 | 166 | 200 | 200 | 213 | 213 |
| ck low time (ps) | 106 | 161 | 180 | 201 | 205 | 214 |
| lowest ck (V) | 0.48 | -0.06 | 0.11 | -0.04 | -0.01 | -0.05 |
| highest clkn (V) | 1.55 | 1.78 | 1.69 | 1.79 | 1.81 | 1.89 |
| ph0 cycles from tc to tc | 42.6 | 14 | 14 | 14 | 14 | 14 |
| ph0 rising to tc rising (ps) | | 346 | 303 | 326 | 248 | 272 |

## Fix

The clock buffer now has four stages (1.5/0.75, 3/1.5, 6/3 and 12/6 um), each driving about twice its own input. The first inverter is unchanged, so the selector's dummy copies on ph1 to ph3 still match. clkn now sees half its old load and swings fully within the short low time, and ck reaches ground in all three conditions above. The two added stages cost some delay from ph0 to tc, which comes out of the first retiming hop into the ph3 flop.

Smaller stages (2/1, 4/2 and 8/4 um after the first inverter) were tried first. They counted 14 at ss_n40C_1v71 as well, but added 35 ps to the delay from ph0 to tc at ss_125C_1v71, against 23 ps for the sizes chosen.

## Results

The dtc_fb bench of that time, with vbn from a stand-in (the unit NMOS fed through a res_high_po), gave the figures below through `signoff sim` (schematic, 120 ns, one thread). The rows marked old are from the same bench on the counter before the change. The narrowest DTC output pulse at typical moves by 28 ps, because fb now falls a little later.

| Corner | fb_edges | out_edges | edges_passed | min_width_ps | CPU seconds |
|---|---|---|---|---|---|
| ss_n40C_1v71, old | 4 | 4 | 0 | 19660 | 345 |
| ss_n40C_1v71 | 12 | 12 | 1 | 5074 | 285 |
| tt_27C_1v80, old | 12 | 12 | 1 | 4703.8 | 288 |
| tt_27C_1v80 | 12 | 12 | 1 | 4731.5 | 299 |
| ss_125C_1v71 | 12 | 12 | 1 | 4868.4 | 312 |
| ff_n40C_1v89 | 12 | 12 | 1 | 4676.8 | 319 |

On the chain as the analog top biases and loads it (the dtc_fb bench with the bias cell, the lane buffers into 200 fF a pin and the window counter on ph0, DTC extracted, signoff sim on the circuits of 0e1876c), the counter gives 12 fb edges and 12 DTC output edges in 120 ns at ss_n40C_1v71 (narrowest output pulse 4103 ps, `make crossings`), at the other three crossings, and at each of the twelve points of the three process corners at -40 and 125 C and 1.71 and 1.89 V (3811 to 4365 ps; Divider chain on the bias cell at the crossings). Before vbn had a leg of its own in the bias cell, the same bench gave no fb edge at ss_n40C_1v71.

The div2 bench gives div_ok 1 at 2.5, 2.94 and 3.3 GHz and phase spacings of 169.95 to 170.17 ps at the three sign-off corners. Neither it nor the window_counter bench holds mmd_tspc, so the change cannot move their figures.

The extra stages cost current and delay. At tt_27C_1v80 the vddd pin of the dtc_fb deck (converters, counter and selector, 20 to 40 ns) draws 2.872 mA against 2.728 mA before, 5.3 % more. The counter alone, measured through a zero-volt source in its supply, draws 0.505 mA against 0.361 mA. The delay from ph0 to tc rises by 24 ps at tt_27C_1v80 and by 23 ps at ss_125C_1v71. Taken off the phases bench's last hop figures (231 ps and 162 ps, on an earlier cut), that estimates the first hop's slack at about 207 ps and 139 ps. The phases bench has not been rerun on this counter.
