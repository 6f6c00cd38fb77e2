# Planted fault on the DCO coarse bank

The coarse bank has six binary bits, and the dco subcircuit in spice/plumb_edge.spice wires each re-driven code line (c0_bank to c5_bank) to the bank port of the same weight. The fault in tests/faults/dco_coarse_msb_swap.patch crosses the two top lines on the `xcoarse` instance, so c4 switches the 32-unit pair and c5 the 16-unit pair. This is an easy slip to make when an instance line is edited by hand, and nothing in the netlist looks wrong afterwards.

Every code still reaches a band, and the lowest and highest bands (codes 63 and 0) are untouched. The band order breaks in two places instead. Code 15 holds 15 units and code 16 holds 32, so the step from 15 to 16 is 17 units wide, and the same happens from 47 to 48. A band's fine range covers only about four coarse units, so both steps leave a wide gap that no fine word can reach. The dco bench measures the single-bit codes and builds its band table from them, so the gap shows in band_overlap_pct and nowhere else among the rows.

The entry in signoff/plumb_edge.toml expects the `dco_band_overlap` row to fail. The patch is applied to a copy of the tree and is never a switch in the product.

## Results

Both runs are the dco bench at tt_27C_1v80 (schematic, with estimated wire loads), through `signoff sim signoff/plumb_edge.toml dco --corner tt_27C_1v80 -j 1`. The faulty run was made in a copy of the tree with the patch applied by `patch -p1`.

| Figure | Clean | With the fault |
|---|---|---|
| band_overlap_pct (row: at least 30) | 72.78 (met) | -311.37 (missed) |
| f_low_ghz (row: at most 2.88) | 2.5824 (met) | 2.5824 (met) |
| f_high_ghz (row: at least 3.00) | 3.3032 (met) | 3.3032 (met) |
| band_fit_error_pct | 0.016 | 0.004 |
| frequency at code 16, word 0 (GHz) | 3.0804 | 2.8954 |
| frequency at code 32, word 0 (GHz) | 2.8954 | 3.0804 |
| tune_coarse, tune_fine for 2.935 GHz | 26, 315 | 42, 313 |
| cpu_s | 132.7 | 136.2 |

With the fault the bottom of band 15 sits at 3.0451 GHz and the top of band 16 at 2.8954 GHz, which leaves a hole of about 150 MHz against a band width near 48 MHz. The two single-bit frequencies are simply exchanged, and the fit still matches the measured code 31 (0.004 %), so the bench reports the broken order rather than hiding it. Note that the tuned code moves from 26 to 42, because code 42 now holds 16 + 8 + 2 = 26 units.

Signoff reruns the fault's row at every corner, so we also ran the faulty copy at ff_n40C_1v89, the corner with the widest clean overlap (75.9 % in "DCO: core, banks and tuning", section Results). The row was missed there too.

| Figure, ff_n40C_1v89 with the fault | Value |
|---|---|
| band_overlap_pct (row: at least 30) | -255.88 (missed) |
| f_low_ghz, f_high_ghz | 2.7459, 3.4702 (both met) |
| cpu_s | 173.9 |

## Why not a short MSB

We first thought of drawing the top bit with 16 units instead of 32. That slip puts codes 32 to 63 above code 31 in frequency, but the bench's overlap is the top of the next band minus the bottom of the current one, and it stays positive when a band jumps upward. Only f_low would move, and by an amount we have not simulated. The swapped lines open a gap in the downward direction, which the overlap row reads directly.
