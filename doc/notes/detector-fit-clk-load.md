# Detector fit: clk_ref without the analog top's wire

## What was seen

Once vbn had its own leg in the bias cell (Divider chain on the bias cell at the crossings), the ten-cycle run at ff_n40C_1v89 gave 9 good cycles of 10 (loop bench, clean-clone runs of 1894898 and 1a8344e, schematic with the DTC extracted). The error, measured from the detector's fitted zero of -16.960 ps, fell from +31.56 ps by about 3 ps a cycle and reached +0.96 ps on the tenth, where the detector decided early. tt_27C_1v80 and ss_125C_1v71 gave 10, and their tenth cycles ended 3.7 and 24.7 ps from the zero.

## Cause

The fit that gives the bench its zero (the model's detector fit) drives the reference buffer, the DTC and the detector as plumb_edge wires them, but its clk_ref carried only a kit buffer's input. In plumb_edge, clk_ref also carries the estimated 10 fF of its wire to the logic. The edge from 0.45 V to half supply took 7.5 ps in the fit's deck and 9.9 ps in the loop deck (both decks of the clean-clone run of 1a8344e at ff_n40C_1v89), and the detector's flip moves with that edge.

Single-fit runs of the fit's deck at ff_n40C_1v89, on the circuits and corner files of the clean-clone run of 1a8344e (schematic with the DTC extracted, one whole fit each), showed where the 1 ps came from:

| Fit's deck | Flip (ps) |
|---|---|
| code 517, as the bench runs it | -16.960 |
| codes 114, 400 and 757 | -16.884, -16.863, -16.862 |
| code 400 with the loop deck's tolerances and step limit (default reltol and trtol, 6.81 ps) | -16.943 |
| code 400 with reltol 5e-4 and that step limit | -16.953 |
| code 400 with reltol 1e-4, trtol 1 and that step limit | -16.860 |
| code 400 with clk_ref's 10 fF wire load | -15.809 |
| code 517 with clk_ref's 10 fF wire load | -15.832 |

The DTC code (the tenth cycle's was 400) and the simulator's tolerances move the flip by 0.1 ps at most, and the wire load by 1.05 ps. The tenth cycle's raw error, DTC crossing less clk_ref crossing, was -16.002 ps, which lies 0.19 ps below the loaded flip. So the detector was right to call it early.

## Fix

The detector fit's deck now loads clk_ref with the analog top's wire load, read from plumb_edge's own lines, so a change of that estimate reaches the fit. No circuit changed.

## Results

The loop bench with the loaded fit (signoff sim on the tree of d004c47, one corner a run, and the clean-clone run of d004c47, which gave the same figures to the last digit; schematic with the DTC extracted):

| Corner | Zero (ps), before and after | Good cycles | Tenth cycle |
|---|---|---|---|
| tt_27C_1v80 | -18.643, -16.947 | 10 | +3.69 ps, late |
| ss_125C_1v71 | -28.794, -26.458 | 10 | +24.69 ps, late |
| ff_n40C_1v89 | -16.960, -15.903 | 10 | +0.96 ps, late |

The live reference is placed from the zero, so each run starts the same 30 ps late at the detector and the errors change by under 0.3 ps from the runs of 1a8344e. The zero also enters the model as its detector offset, which moves where the model's loop settles by the same amount. The ten-cycle comparison then reads 14.94, 66.32 and 17.25 % at tt, ss and ff (15.06, 66.06 and 18.06 % before), and the model bench's rows moved a little: jitter 0.262, 0.816 and 1.242 ps (0.255, 0.813 and 1.259 in the clean-clone run of 1a8344e, estimate), worst fractional spur -48.38, -48.90 and -44.42 dBc (-47.22, -48.69 and -44.36).

## The same fault elsewhere

Three more decks stand in for plumb_edge's fb without its 10 fF wire: the model's DTC curve fit and the dtc bench drive the DTC from two kit buffers, and the phase fit loads the selector's output with the DTC's input stage and the logic's clock buffer. Single-fit runs at ff_n40C_1v89 with the load added (on the same circuits) moved the DTC curve's code-0 delay by +16.89 ps and its shape over codes 0 to 817 by up to 0.22 ps, and the phase fit's divider delays by +12.3 ps and its pointer errors by up to 0.20 ps. These are not mended yet: the DTC fit's shape is held to the dtc bench within 0.2 ps, so the bench, which gives the DTC INL rows, has to take the same load in the same change, and the phase fit's move reaches the model's divider delay and the ten-cycle comparison (fit_fb_wire_load).
