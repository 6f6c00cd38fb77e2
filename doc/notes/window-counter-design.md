# Window counter for band search

Band search needs the frequency of phase 0 to about 3 MHz, so the logic opens a window of 64 reference cycles and reads how many rising edges of ph0 fell inside it. At 1.44 to 1.65 GHz that is 922 to 1056 edges, and we design for 1.8 GHz at the slow corner (1152 edges), so the count has 11 bits. `window_counter` is a leaf on vddd, clocked straight from ph0, and its bits go to the logic as static levels.

## Operation

The window comes from the logic on the reference clock, so it is asynchronous to ph0. Three TSPC flops on the rising edge of ph0 (through a two-inverter buffer, ck) synchronise it and give the enable. The gate is a NOR of ck and the inverted enable, so it passes the low half of each ph0 cycle, and the inverted enable only changes while ck is high, so the gate never cuts a pulse short. Both window edges go through the same three flops, so the count is the number of ph0 rising edges between the window's edges, give or take one when an edge lands inside a flop's aperture. The count itself steps on the falling edge of ph0.

The first bit is a TSPC toggle on the gated clock, which runs at the full ph0 rate. The other ten are static master-slave toggles with local clock inverters, each clocked by the previous bit's complement. Bit k holds still for 2^k ph0 cycles during the count (285 ns for bit 10 at 1.8 GHz) and then for as long as the logic takes to read it, which is too long for a dynamic node at 125 C. The first bit only has to hold while the gated clock rests low, and then only its output node floats, so a weak keeper holds it.

| Port | Direction | Description |
|---|---|---|
| clk | in | ph0 |
| window | in | high while counting, from the logic |
| clear | in | high clears the count, only while window is low |
| count0 to count10 | out | the count, LSB first, valid about 5 ns after window falls |
| vddd, vss | supply | |

The logic must hold window low for at least four ph0 cycles before it asserts clear, and keep clear low while window is high, because the first bit's clear only works while the gated clock is low. At 100 MHz one reference cycle is plenty.

## Load on phase 0

The counter's clock input is one inverter of the same size as the first inverter of mmd_tspc's clock buffer. phase_select carries a copy of it, with a like fan-out, on ph1, ph2 and ph3 (phase_select_window_dummy), so the four phases keep equal loads. The counter must therefore sit on ph0 wherever phase_select is used, with window held low when band search is idle. The phases bench does this.

## Results

The window_counter bench drives ph0 at 1.8 GHz at every corner, from a 50 ohm pulse through two kit clock inverters on vddd, and drives window and clear through kit buffers on vddl. It clears the counter, opens a window of 37 ph0 edges, reads the count, clears again, opens a window of 1100 edges and reads again. The expected counts are taken from the ph0 waveform between the window's edges. Every figure is from the schematic with estimated wire loads.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| count1 (37 expected) | 37 | 37 | 37 |
| count2 (1100 expected) | 1100 | 1100 | 1100 |
| count_error | 0 | 0 | 0 |
| window_margin_ps | 236 | 237 | 234 |
| power_mw while counting | 0.62 | 0.58 | 0.67 |
| CPU time (minutes) | 6.6 | 6.7 | 7.8 |

window_margin_ps is the distance from each window edge to the nearest ph0 rising edge, which shows that the expected count is well defined.
