# Model: the detector's window

The loop model makes a random decision for every edge that reaches the detector inside its metastable window, so the window sets the bang-bang gain and with it the jitter estimate. `fit_detector` measures it with the reference buffer, the DTC at code 517 and the detector, the feedback edge placed by a PWL source (Block fits for the loop model, section Detector). On the drawn DTC's extraction at ff_n40C_1v89 the fit read 2.35 ps, and the model's jitter estimate rose to 2.60 ps against the 2.0 ps row (DTC: extracted netlist). The detector itself was never the limit. The fit's points did not land where it placed them, so its bracket could not narrow.

## What limited the fit

We logged every cycle of the fit at ff_n40C_1v89 on the extracted DTC, with the fit called directly on the corner's header and netlist. The detector decided cleanly. No cycle was left unresolved. The sense amplifier split 25 to 48 ps after the clock edge, in a time that falls smoothly from the earliest error to the latest, and the cycles within 0.1 ps of the flip took 36 ps like their neighbours, so nothing decided slowly. The decisions were a clean step in the measured error.

The placement was the problem. The reference buffer's bias tee (0.5 pF with 200 kohm, about 100 ns) has not settled in a run of five reference cycles, and the delay to clk_ref fell from 134.4 to 131.4 ps over the run, by 0.8, 0.85, 0.7 and 0.65 ps a cycle. That drift came out the same in every run to 0.05 ps, because every run starts from the same operating point with the same reference. The fit placed all cycles of a run with one mean skew, so the first and last points of a run landed 0.9 to 1.6 ps from their targets, in opposite directions. The last fine run aimed four points 0.95 ps apart into a 4.8 ps bracket, and three of them landed on the late side within 1.6 ps of each other. The bracket ended at 2.35 ps.

The DTC path added little. Its delay moved by up to 0.55 ps with the previous edge after the coarse sweep's 40 ps jumps (790.8 to 791.4 ps) and by under 0.2 ps in the fine runs, and its first edge after the start came 0.8 to 1.2 ps early, which the warm-up cycle already takes.

## The change

- Each cycle is placed against its own skew. After every run the fit takes the buffer's delay cycle by cycle from the clk_ref edges and the DTC path's mean delay over the run, and the next run uses both. A run with more cycles than the last carries the last step on. The check runs below therefore have the zoom's length, because the drift is only known for those cycles. At ff_n40C_1v89 on the extracted DTC the points now land within 0.31 ps of their targets in the first fine run and within 0.15 ps after it.
- The zoom runs until the bracket is 0.2 ps or less, or until a run fails to halve it, at most six runs of four points. The 0.2 ps is what the fit can resolve, because the measured errors at `trtol=3` agree with `trtol=1` to 0.2 ps.
- Two check runs follow, which make one pass. Each puts one probe on either side of the flip, straight after a point 1.2 ps away on the other side (+1.2, -0.1, -1.2, +0.1 ps, then the same with 0.3 ps), so every probe is decided against the opposite history, as in the locked loop. A decision against the sign widens the bracket to enclose it, and the next pass doubles every distance, up to three passes.
- The bracket now encloses every decision that disagrees with a single threshold, where it used to stop the fit. It fails only when no clean decision lies beyond them. The offset is the bracket's middle.
- The window is still the bracket, or the span around unresolved cycles where there are any, an upper bound either way.

A detector that holds its last decision for 0.2 to 2 ps either way gives a window of 1.5 to 8 times that hold in the tests, where the real band is twice the hold. The fit can't resolve a window below 0.2 ps, so a figure under 0.2 ps means a window of 0.2 ps or less. The model takes the figure as it is.

## Results

Model bench through `signoff sim` with the extracted DTC in a [[cell]] entry (trial configuration), schematic elsewhere, one thread. The window and offset are the fit's, the jitter is an estimate and the spur is the model's on those fits. The "before" figures at ss_125C_1v71 and tt_27C_1v80 come from the previous fit called directly on the same netlists, and at ff_n40C_1v89 from a model bench run of the previous code.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| window before (ps) | 0.12 | 0.67 | 2.35 |
| window after (ps) | 0.11 | 0.12 | 0.14 |
| offset after (ps) | -18.74 | -28.89 | -16.72 |
| slowest resolution (ps) | 61.9 | 195.5 | 48.2 |
| fit runs (coarse, fine, check) | 1, 3, 2 | 2, 3, 2 | 1, 3, 2 |
| detector fit CPU (s) | 170.0 | 225.5 | 169.2 |
| jitter estimate (ps) | 0.86 | 1.26 | 1.61 |
| frac_spur (dBc) | -49.89 | -49.45 | -38.70 |
| model bench CPU (min) | 11.5 | 12.7 | 12.4 |

The jitter by source at the same runs (ps, estimate):

| Source | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| deterministic (limit cycle, DTC, modulator) | 0.20 | 0.28 | 0.16 |
| DCO core | 0.04 | 0.00 | 0.20 |
| tail and bias | 0.12 | 0.02 | 1.33 |
| reference source and buffer | 0.39 | 0.44 | 0.35 |
| DTC and detector | 0.55 | 1.21 | 0.04 |
| total | 0.86 | 1.26 | 1.61 |

The model bench run of the previous code at ff_n40C_1v89 on the same netlist read the same 2.35 ps window (at an offset of -17.00 ps, 89.5 CPU seconds) and gave a jitter estimate of 2.60 ps: 0.54 ps deterministic, 0.45 DCO core, 2.02 tail and bias, 0.35 reference and 0.00 DTC and detector. Its frac_spur was -41.46 dBc, and the bench took 11.0 CPU minutes. The new fit costs 70 to 95 CPU seconds more a corner than the previous one (101.3 and 130.0 s at tt_27C_1v80 and ss_125C_1v71), in its third fine run and the two check runs. At typical the previous fit happened to land two points 0.12 ps apart, which is why its figure there was already small. On the DTC's schematic at ff_n40C_1v89 (signoff/plumb_edge.toml as it stands) the model bench now reads a 0.11 ps window at an offset of -9.78 ps, a jitter estimate of 1.49 ps (tail and bias 1.19 ps) and a frac_spur of -44.66 dBc in 11.5 CPU minutes, where the clean-clone sign-off run read 1.84 ps, 1.95 ps and -47.6 dBc.

The tail filter fault still fails the jitter row. Its model bench run at ff_n40C_1v89 on the extracted DTC gave 6.08 ps (tail and bias 6.62 ps) in 12.0 CPU minutes, against 6.45 ps on the schematic with the previous fit (Planted fault on the DCO tail filter).

At ff_n40C_1v89 the jitter now meets its row. The narrower window raises the loop's bang-bang gain, so the tail noise, the largest part there, is taken out harder. The fractional spur moved the other way (-41.46 to -38.70 dBc, against the -35 dBc row and the -45 dBc stretch), because the window's random decisions were the only dither in the model's spur runs, which run without noise. In the chip the reference buffer, DTC and detector noise (0.13, 0.10 and 0.04 ps rms an edge at ff_n40C_1v89 in the timing noise fit) dither the limit cycle, and the spur run leaves that out. At ss_125C_1v71 the estimate is set by the DTC and detector part, not by the window. The timing noise fit gives 2.77 and 3.47 ps sigma of one edge there. The detector's figure is the one that Block fits for the loop model already flags as not to be trusted at that corner, and the DTC's is ten times its schematic figure (0.28 ps), which we have not looked into.
