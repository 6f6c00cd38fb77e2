# Ten-cycle run: the model on its block fits

The ten-cycle comparison now runs the model on the parameters that the model bench fits, with only the start state taken from the deck, so that it checks the fits themselves. Before this change the model ran on a DTC line through codes 0 and 1023, with no detector offset or window and with the divider timing read from the live run. At ss_125C_1v71 that comparison missed its row at 42.51 %, and the errors stepped away from the model in a pattern of three cycles, which we took to be the drawn DTC's bow (see the note on the model leaving the transistors at the slow corner).

## How the comparison runs

The bench calls the model bench's fits the same way that bench does, with no noise fits:

| Fit | Where it runs | Used for |
|---|---|---|
| DCO curve (`fit_dco_curve`) | in the script, before the prerun | the deck's coarse code and fine word, and the model's tuning curve |
| DTC delay at codes 0 and 1023 (the bench's own) | in the script | the deck's preset DTC gain and pedestal only |
| detector (`fit_detector`) | after the prerun | the zero that both runs' errors are taken from, and the model's metastable window |
| phases (`fit_phases`, nominal sample, no mismatch) | after the live run | the model's divider delay and pointer spacings |
| DTC curve (`fit_dtc_curve`) | after the phases | the model's DTC delay for every code |

From the deck the model takes the words compiled into its logic (coarse code, fine preset, DTC gain and pedestal, kp), the first live error and the DCO frequency over the last three warm-up cycles. The model's DTC codes and counts must equal the deck's in every cycle, or the comparison fails. They did in every run below, so both runs walk the same residue and pointer sequence.

The bench's own detector sweep is gone. The model's detector fit gives the same zero within 0.2 to 0.9 ps (-28.76 against -28.56 ps at ss, -18.69 against -17.84 at tt), with a 0.2 ps resolution, and it now sets the live run's start error as well.

## Results

Each run is `signoff sim signoff/plumb_edge.toml loop --corner C --out /tmp/h4/loop_C -j 1`, with every block a schematic except the DTC, which is its extraction. The model runs on that run's block fits (extracted DTC), with the present DTC curve fit, which adds a grid over the codes in use (every 16 codes at ss, 32 at tt and ff).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| step_error_pct (at most 20) | 14.85 | 61.27 | 15.91 |
| good_cycles | 10 | 10 | 10 |
| power_mw | 28.354 | 23.600 | 31.729 |
| start_error_ps | 31.52 | 49.86 | 33.54 |
| detector_zero_ps | -18.692 | -28.758 | -16.945 |
| fit_cpu_s (detector, phases, DTC curve) | 667.7 (296.1, 89.1, 282.5) | 445.5 (211.7, 46.3, 187.6) | 533.8 (242.4, 55.4, 236.0) |
| loop_cpu_s | 1389.6 | 1163.1 | 1146.3 |
| cpu_s | 2439.8 | 1937.8 | 2085.0 |
| wall time (min) | 31.3 | 25.0 | 26.2 |

A first run at ss, with the DTC curve fit of the previous release (bit weights and a grid every 192 codes), read 60.57 % (1896.0 CPU s, of which 371.7 in the worker). Its transistor errors were the same as the second run's to 0.1 fs, so the deck is repeatable and only the model's DTC curve differed.

The clean-clone run of the old bench took 1814.6, 1817.0 and 1897.6 CPU s at tt, ss and ff. The bench's own detector sweep (216 to 243 CPU s) is gone, and the DCO fit from the nominal band visits fewer codes. What grew is mostly the present DTC curve fit (188 to 283 CPU s, against 79.5 for the previous one at ss), and at tt the live run itself, which took 1389.6 CPU s on the loaded machine against 1204.3 in the clean-clone run. At every corner the detector fit ended one to two minutes before the prerun, so the live run never waited for it, and the phase and DTC fits ended within six minutes of the live run's start. The wall time is therefore that of the script's own chain.

The errors at ss, in ps, are given below with the pointer that launched each feedback edge. The last row is the deck's own delay from fb to the DTC output against the fitted curve at the same code, taken from cycle 1 (`dtc_delay_gap_ps` in `loop_model.csv`).

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| transistors | 49.86 | 40.47 | 40.50 | 42.69 | 31.14 | 31.43 | 32.83 | 16.46 | 21.99 | 23.00 |
| model | 49.86 | 54.76 | 51.52 | 42.52 | 45.31 | 42.35 | 32.97 | 32.91 | 32.93 | 23.55 |
| code | 57 | 211 | 145 | 79 | 233 | 167 | 101 | 35 | 189 | 123 |
| pointer | 0 | 2 | 1 | 0 | 2 | 1 | 0 | 3 | 1 | 0 |
| deck's DTC delay off the curve | 0 | -8.45 | -5.51 | -0.56 | -8.74 | -5.87 | -1.24 | -11.23 | -6.15 | -1.71 |

At tt the model is 3.9 ps high at cycles 8 and 9 on a response of 26.4 ps, and at ff 4.4 ps high at cycle 9 on a response of 27.5 ps. There the deck's DTC delay stays within -0.45 and +1.69 ps (tt) and -1.49 and +2.05 ps (ff) of the fitted curve, and most of each gap comes from the phase fit (item 2 below).

## Why ss misses

The model and the transistors agree at every cycle of pointer 0 (cycles 1, 4, 7 and 10) and part at the others, by about 11 ps at pointer 1, 14 ps at pointer 2 and 16 ps at pointer 3. Two things in the deck depend on the pointer, and neither block fit can see them.

1. The deck's DTC delay depends on the phase that launched fb. Against the fitted curve it is 0, -5.0, -7.7 and -10.4 ps at pointers 0 to 3 (mean over the live cycles). Code 35 came out 0.5 ps above the curve in a warm-up cycle at pointer 0 and 11.2 ps below it in cycle 8 at pointer 3, so this is not the curve. The DTC curve fit runs the DTC alone and the phase fit has no DTC, so neither holds it. At tt the same figures are 0, +0.7, +1.9 and +0.3 ps, and at ff 0, +1.2, +2.5 and +1.0 ps. Its coupling path in the deck has not been found.
2. The phase fit's pointer spacings are 175.0, 169.6, 170.7 and 166.1 ps at ss, against 169.5, 169.5, 170.7 and 171.7 ps that the deck's feedback edges show. The fit's four CMOS phases are 172.9, 171.3, 169.4 and 167.9 ps apart, against 169.6, 170.8, 169.6 and 171.2 ps in the deck, and the fit gives nearly the same pattern at tt and ff (173.1 and 173.6 ps for the first spacing, 167.8 and 167.9 ps for the last), where the deck's phases lie within 0.9 ps of 170.4 ps. The fit drives the divide-by-2 from two sine sources through 100 ohm, where the deck has the tank, and that difference has not been looked into.

The DTC curve is not the cause. The fitted curve rises about 4 ps above the end-to-end line over the codes used, which moves the model the other way from the transistors, and the previous and present curve fits differ by 0.7 % in the row.

To split the miss, the model alone was rerun on each run's saved waveforms and fit data, from the same start state and with the codes checked equal. These reruns are diagnostics outside the bench, on the tt, ff and second ss runs above:

| Model's divider timing | Deck's pointer offsets added | DTC | step_error_pct at ss | at tt | at ff |
|---|---|---|---|---|---|
| phase fit (the bench) | no | fitted curve | 61.27 | 14.85 | 15.90 |
| deck's live run | no | fitted curve | 40.64 | 7.16 | 9.37 |
| phase fit | yes | fitted curve | 24.47 | 17.42 | 20.38 |
| deck's live run | yes | fitted curve | 3.71 | 2.00 | 9.37 |
| deck's live run | yes | line through the curve's ends | 6.90 | 9.09 | 7.58 |

So the model's loop, logic, DCO and detector follow the transistors to within 2 to 10 % once the pointer timing at the detector is right, and the row at ss is missed by the two pointer effects.

## Status

model_agreement stays listed at ss_125C_1v71, with 61.27 % on the present fits and 60.57 % as its best figure (previous DTC curve fit). What would close it lies in the model bench's fits and the circuits, not in this bench. The phase fit would have to give the deck's pointer spacings, and the model's DTC delay would have to follow the launching phase as the deck's does, or the deck's coupling would have to be found and removed.
