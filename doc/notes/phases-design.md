# Sub-integer divider: mmd_tspc and phase_select

The divider counts whole divide-by-2 cycles on phase 0 and then lets the selector pick which of the four phases gives the feedback edge. The counter runs for P = 14 or 15 cycles of ph0, the selector retimes the end of the count onto the phases and passes the first rising edge of phase ptr, and fb stays high for about half a reference period. The logic, clocked by fb, writes modulus and ptr just after each fb edge, and both apply to the next fb edge, so consecutive fb edges are exactly M half periods apart.

## Counter

`mmd_tspc` is a twisted ring of eight TSPC flops (q0 to q7, shifting towards q7), clocked by ph0 through a four-inverter buffer (ck), each stage twice the one before. Phase 0 sees only the buffer's first inverter, and the selector puts an exact copy of that inverter on the other three phases. The feedback is d0 = not(q6 and (q7 or not modulus)), which gives this sequence (q0 first):

| State | Ring | Note |
|---|---|---|
| a1 to a7 | 10000000 to 11111110 | modulus read on the edge leaving a7 |
| x | 11111111 | only when modulus is 1 |
| b1 to b7 | 01111111 to 00000001 | tc high during b7, mid high during b4 to b7 |

The modulus therefore matters only on one edge, seven clocks into the count (4.7 ns at 3.0 GHz), long after the logic has written it. `tc` is registered from the state b6 decode, so it leaves the counter one clock-to-output after the buffered ph0 edge. `mid` is q7 and not q3, which rises 10 or 11 clocks into the count. That is later than the middle, because fb itself rises about 3.5 clocks into the count, and it keeps fb high for 4.8 to 6.0 ns.

Every flop input stage has its clock device next to the stage's output node, so nothing in the stack can charge that node while the clock is high (see the note on zeros running through the ring).

## Selector

`phase_select` retimes tc backwards through the phases, so every hop is three half periods (500 ps at 3.0 GHz). Times below are in half periods h from the ph0 edge E that launches tc.

| Net | Clocked by | Goes high at | Feeds |
|---|---|---|---|
| tc | ph0, in the counter | E | s3 |
| s3 | ph3 | E + 3h | s2 |
| s2 | ph2 | E + 6h | s1 |
| s1 | ph1 | E + 9h | s0, wa |
| s0 | ph0 | E + 12h | wb |
| wa | ph1 | E + 13h | gate flops 0 and 1 |
| wb | ph3 | E + 15h | gate flops 2 and 3 |
| gate flop k | ph_k | E + (16 + k)h | set latch |

Each window (wa, wb) is one period wide and covers exactly one rising edge of each of its two phases. The gate flop of phase k samples NAND(window, ptr is k). Its input idles high, so its output idles low and never shows the TSPC output dip at the clock edge. Four equal NMOS pull-downs, one per gate flop, discharge the latch node `set`, and fb is its inverse. The paths from ph0 to ph3 to fb are identical, and a keeper holds the latch until `mid` or reset clears it. A gate flop that fires after fb is already high, for example because ptr changed while a window was open, does nothing.

Each phase carries three flop clocks, one copy of the counter's buffer input and one copy of the window counter's clock input (dummy flops on ph0 and ph2, dummy buffers and window counter inputs on ph1 to ph3). The window counter itself sits on ph0, so the selector's dummies assume it is there. With identical kit-inverter drivers at tt, before the window counter was added, the charge per rising edge gave 24.37 to 24.41 fF on the four phases, and the delay from ph_k to fb was 157.01 to 157.07 ps for all four pointers. These two figures come from a check outside the bench. The bench now has zero-volt ammeters in the four phase lines and prints the charge that each phase's load takes on a rising edge, over the supply, as load0_ff to load3_ff and load_spread_ff.

## Control timing for the logic

| Input | May change | Must be settled by |
|---|---|---|
| modulus | after the fb rising edge | fb + (16 - k)h - 0.15 ns, where k is the pointer that fb edge came from (2.0 ns at 3.0 GHz with k = 3) |
| ptr0, ptr1 | after the fb rising edge | fb + (M - 3)h - 0.15 ns for the next edge (about 8 ns) |

Both words are expected from flops clocked by fb, so they never move before the edge. The phases bench writes them 0.30 to 0.93 ns after fb, stepping through 16 offsets across one divide-by-2 period.

## Reset

`rstn` low clears the fb latch at once and, through a two-flop synchroniser on ph0, sets the ring to 11111111. Hold it low for at least 6 ph0 cycles (4 ns) with the phases running, so the retiming chain is empty, and hold ptr at 0. If t_r is the first ph0 rising edge that samples rstn high, the first fb edge comes at t_r + 12 T + k h, with T the ph0 period and k the pointer (8.0 ns after t_r at 3.0 GHz with k = 0). The bench prints this count as `first_fb_ph0_cycles`. The release is asynchronous, so a deck that needs the first edge at a given time should release rstn well clear of a ph0 edge.

## Results

The phases bench runs at a 3.0 GHz DCO (1.5 GHz phases, h = 166.7 ps) at every corner, with the phases from div2_cml and cml_to_cmos driven by a differential sine on the tank ports. The window counter sits on ph0 with its window held low. All figures are from the schematic with estimated wire loads.

The current design (converters with single-finger mirrors, window counter and its dummies) has been run at tt_27C_1v80 only. The whole run below took 22.6 CPU minutes on a shared machine, with Sparse, before the KLU and initial-condition changes described under the short run.

| Figure | tt_27C_1v80 |
|---|---|
| count_errors, runts | 0, 0 |
| fb_edges, pointer_steps, first_fb_ph0_cycles | 30, 16, 12 |
| min_hop_ps | 246.3 |
| fb_high_ns, fb_high_max_ns | 4.86, 5.86 |
| spacing0_ps to spacing3_ps | 166.25, 166.24, 166.93, 167.24 |
| spacing_error_ps | 0.57 |
| load0_ff to load3_ff | 29.47, 29.50, 29.59, 29.45 |
| load_spread_ff | 0.14 |
| fb_delay_ph0_ps to fb_delay_ph3_ps | 158.83, 158.62, 158.10, 159.08 |
| fb_delay_spread_ps, fb_delay_jitter_ps | 0.98, 0.16 |
| power_mw (counter, selector and window counter) | 1.84 |

An earlier table here gave spacings of 164.8 to 167.5 ps, loads near 30 fF and an fb_delay spread of 2.53 ps. That run predates the deck as it stands, and the rerun above replaces it.

### Short run for mismatch samples

A whole run takes 16 to 23 CPU minutes, which is too long for eight samples and runs past signoff's 30-minute limit when the machine is shared. With `--at short_run=1` the deck stops at 107 ns, after ten fb edges. The stimulus is the same, so the short run is the first third of the whole one. The spacings and loads come from the same window after the second fb edge, and the tenth edge is the first from pointer 3, so every pointer has a delay. The count, pointer step and hop checks then see only the 58.7 channel's edges (pointer_steps reads 4 of 16), so they are taken from the whole run.

The deck solves with KLU, and fb and the selector's set node get an initial condition, fb high as the latch holds it until reset clears it. Without it, gmin and source stepping failed on every sample and ngspice fell back to its transient operating point, which took minutes and failed on three of eight mismatch samples at typical: seed 2 hung, and seeds 3 and 6 ended with "Transient solution failed" after "Too many analog/event-driven solution alternations" at the fb adc bridge, because fb settled near the bridge's threshold. These were tried on the way:

| Attempt | Result |
|---|---|
| Sparse in place of KLU (seed 2) | still in source stepping after 4 CPU minutes, stopped |
| A 20 ns transient operating point in place of the stepping (seed 2) | fails at once on the same alternation |
| Initial condition with fb low (every seed) | seeds 3 and 6 run, seed 2 still fails, and half the seeds and the nominal run get a runt fb edge at the start, which spoils the count and the delays |
| Initial condition with fb high (the deck as it stands) | seeds 1 to 4 and 6 to 8 run, and the operating point takes seconds instead of minutes; seed 5, which ran without it, now fails on the alternation |

So one seed in eight still fails, a different one for each variant, and `make phases-mismatch` lists it and fails. The alternation comes from the adc bridge that hands fb to the Icarus stimulus: between its 0.7 and 1.1 V thresholds its output is unknown, and each change of the event side starts the operating point afresh. Feeding the bridge from a kit buffer on fb, so that it only ever sees a rail, is the next thing to try. The same failure shows at ss_125C_1v71 without mismatch: the short run (KLU) ends on the alternation with and without the initial condition. The whole run with Sparse has not been run there since the window counter was added.

The short run was compared once with the whole run above at tt_27C_1v80 without mismatch (schematic). The spacings and loads agree to 1 fs and 0.1 aF, because the short run is the same simulation cut short. The fb delays are averaged over ten edges instead of thirty, and come within 0.08 ps.

| Figure | Whole run (Sparse) | Short run (KLU, initial condition on fb) |
|---|---|---|
| spacing0_ps to spacing3_ps | 166.253, 166.241, 166.928, 167.241 | 166.253, 166.240, 166.928, 167.241 |
| fb_delay_ph0_ps to fb_delay_ph3_ps | 158.829, 158.623, 158.098, 159.080 | 158.853, 158.620, 158.160, 159.000 |
| power_mw | 1.835 | 1.836 |
| CPU | 22.6 minutes | 4.6 minutes |

`make phases-mismatch` runs eight samples of the short run and the converter bench's 30 at typical and writes doc/phases-mismatch.md. The results and what they mean for the DTC pedestal are in the note on converter mismatch.

The table below is the first cut at every corner, before the converter change and the window counter.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| count_errors | 0 | 0 | 0 |
| runts | 0 | 0 | 0 |
| fb_edges | 30 | 30 | 30 |
| pointer_steps (of 16) | 16 | 16 | 16 |
| first_fb_ph0_cycles | 12 | 12 | 12 |
| min_hop_ps | 231.4 | 162.4 | 288.2 |
| fb_high_ns (least) | 4.87 | 5.01 | 4.78 |
| fb_high_max_ns | 5.87 | 6.00 | 5.78 |
| spacing_min_ps | 164.9 | 166.2 | 165.8 |
| spacing_max_ps | 168.3 | 167.6 | 167.3 |
| fb_delay_ph0_ps | 164.9 | 216.3 | 128.2 |
| fb_delay_ph1_ps | 164.9 | 215.9 | 128.5 |
| fb_delay_ph2_ps | 164.0 | 215.0 | 127.7 |
| fb_delay_ph3_ps | 166.3 | 216.9 | 129.8 |
| fb_delay_spread_ps | 2.28 | 1.85 | 2.11 |
| power_mw | 1.34 | 1.26 | 1.45 |

The fb_delay figures run from the rising edge of the selected phase to fb. Counted from the ph0 edge at E + 16h instead, the delay is the phase spacing up to phase k plus that figure, for example 164.9, 329.8, 496.5 and 664.6 ps for ptr 0 to 3 at tt (216.3 to 715.9 ps at ss, 128.2 to 629.1 ps at ff). The power is what the two blocks draw from vddd. The charge for their phase inputs (four times 24.4 fF) comes from the converters, about 0.47 mW more at 1.5 GHz.

The spread of the ph_k to fb delay in the bench (about 2 ps) comes from the converters' edges. The delay is taken from each phase's own mid-supply crossing, and the four converter outputs do not have the same edge shape. With identical drivers the spread is 0.06 ps, as above. The LMS phase-offset terms see this spread together with the phase spacing.

At ss_125C_1v71 the counter and selector were also run alone with phases from kit inverters at 1.8 GHz and at 2.0 GHz (hops of 417 and 375 ps), modulus 1 and ptr 0. Both gave fb intervals of exactly 60 half periods.
