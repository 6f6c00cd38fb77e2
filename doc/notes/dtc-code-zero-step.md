# DTC: the first step from code 0 at the fast corner

In a clean-clone sign-off run the main configuration's dtc bench at ff_n40C_1v89 counted 8 bits with the right sign and weight, against the row's 9 (extracted DTC). A bit counts when the step from code 0 to code 2^k lies within 25 % of 2^k LSB, and the LSB there is 0.239 ps, so bit 0 has 0.06 ps of room. The steps to codes 1 and 2 read 0.375 and 0.602 ps, 57 and 26 % heavy. signoff/dtc.toml's run of the same bench and netlist had every delay 2.4 ps later and counted 9.

## Cause

Most of it was the bench's integration error. ngspice's default charge tolerance (chgtol, 10 fC) is twice the charge of a unit MIM at full swing, so the truncation error on the small nodes was hardly controlled. The same deck and netlist at ff, cut short at 100 ns, put every delay 0.17 to 0.30 ps away from the 810 ns run, and its step from code 0 to code 2 was 0.04 ps off. The table compares the first steps from code 0 in that short deck against a reference run at reltol 1e-6 and chgtol 1e-17 (extracted DTC, main configuration's cells, one thread).

| Options | 0 to 1 (ps) | 0 to 2 (ps) | 0 to 4 (ps) | 0 to 8 (ps) | CPU (s) |
|---|---|---|---|---|---|
| reltol 1e-4, trtol 1 (the bench before) | 0.299 | 0.582 | 1.072 | 2.003 | 38 |
| as above, chgtol 1e-15 | 0.302 | 0.538 | 1.009 | 2.009 | 46 |
| as above, chgtol 1e-16 | 0.290 | 0.538 | 1.006 | 1.989 | 64 |
| reltol 3e-5 | 0.291 | 0.549 | 1.009 | 1.998 | 45 |
| reltol 1e-5 | 0.299 | 0.541 | 1.014 | 2.003 | 57 |
| reltol 1e-6, chgtol 1e-17 (reference) | 0.299 | 0.540 | 1.011 | 2.001 | not taken |

The two configurations differ only in the kit cells around the DTC. signoff/dtc.toml, of kind analog, simulates sky130_fd_sc_hd__buf_2 and __inv_1 from their extracted layouts, and the main configuration from the kit's SPICE, so the edge of fb and the load on the outputs differ and every delay moves by 2.4 ps.

What is left is real. From code 1 up the delay follows a line of 0.245 ps a code, and code 0 sits about 0.05 ps below it, so bit 0 is about 25 % heavy at ff on the reference run. A run with every coupling of the ks lines taken out of the extraction cut the excess to 8 %, while taking out the couplings of the k and kb lines, the bottom plates to one another, or pre and mid left it as it was. A weaker ks driver on bit 0 (0.42 / 0.6 um pfet) brought the step from code 0 to 0.240 ps, so the step depends on how hard each ks line is held. In the LSB row the ks0 to ks3 tracks run the whole row and cross every unit's bottom-plate stub (ks0 has 3.5 fF to bot4 and 12.4 fF to ks1), where the full rows carry vss shields in the same slots. We have not found why only code 0 stands off the line.

## Fix

The dtc bench runs with chgtol = 1e-15 and one thread. The main configuration's dtc bench on the extraction then gives 9 bits at ff_n40C_1v89, with bit 0 out at 25.6 % heavy, and signoff/dtc.toml's gives 10 with bit 0 at 22.7 % (`signoff sim`, one run each at that corner). The INL moved from 1.25 to 1.30 ps at ff, and from 0.60 and 0.67 to 0.61 and 0.60 ps at tt_27C_1v80 and ss_125C_1v71, where 10 bits hold. Bit 0 at the fast corner has no margin, and a redraw of the LSB row with the ks tracks shielded from the stubs is the mend we would try next. It is listed as dtc_lsb_ks_tracks.
