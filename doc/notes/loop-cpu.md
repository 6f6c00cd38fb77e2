# Ten-cycle run: CPU

The ten-cycle bench runs in one process. The script calls the model's fits itself, one after another in the run folder's `model_fits`, and waits for every ngspice run before it starts the next, so the bench never has more than one simulator running and its CPU time is its wall time. The order is the DCO curve fit, the DTC delay at codes 0 and 1023, the prerun, the detector fit, the live run, the phase fit and the DTC curve fit. The detector fit has to come before the live run, because the live run's reference is placed from the detector's zero. Each part prints its CPU as a note, and `cpu_s` at the end counts the script and every process it waited for.

Both decks save only the vectors that they write out (a `save` list ahead of `tran`) and no event data (`esave none`). The prerun writes `loop_edges.data` alone, because nothing else of it is read. With every vector saved, the live run grew to 2.2 GB and took 641 CPU s at typical. With its 67 vectors it stays at 1.2 GB and took 488 CPU s for the same 26,139 time points. On the first 30 ns of the same deck the save list gained only 3 %, so the cost of saving everything grows faster than the run. The data files of those 30 ns were the same to the last digit, and the whole run's cycle table is unchanged.

## Results at typical

Both runs are `signoff sim signoff/plumb_edge.toml loop --corner tt_27C_1v80 --out DIR -j 1`, made one after the other on the shared 8-core machine with a load average of 4 to 7 from other ngspice runs. Every block is a schematic except the DTC, which is its extraction. Before is the bench with the fits already in its own process and every vector saved, after is the bench with the save lists.

| Part (CPU s) | Before | After |
|---|---|---|
| DCO curve fit | 30.4 | 29.7 |
| DTC delay, codes 0 and 1023 | 13.7 | 16.2 |
| prerun, 26 ns | 99.7 | 123.3 |
| detector fit | 105.6 | 85.7 |
| live run, 172.6 ns (`loop_cpu_s`) | 641.0 | 488.1 |
| phase fit | 27.8 | 23.5 |
| DTC curve fit | 81.0 | 77.0 |
| detector, phase and DTC curve fits (`fit_cpu_s`) | 214.4 | 186.2 |
| whole script (`cpu_s`) | 1018.8 (17.0 min) | 858.9 (14.3 min) |

The fits and the DTC delay did not change, and the prerun gained little from its save list, so their spread (the prerun 24 % slower, the detector fit 19 % faster) is the machine's load alone.

| Figure | Before | After |
|---|---|---|
| good_cycles | 10 | 10 |
| power_mw | 28.354 | 28.354 |
| step_error_pct | 15.06 | 15.06 |
| start_error_ps | 31.519 | 31.519 |
| detector_zero_ps | -18.692 | -18.692 |

The ten errors in `loop_cycles.csv` agree to the file's 0.1 fs in every cycle, and so do the DTC codes and the counts. For reference, the errors were 31.52, 32.03, 28.47, 24.42, 22.84, 19.86, 15.09, 10.08, 9.38 and 5.09 ps.

## Where the live run's time goes

ngspice's statistics (`rusage all`, at the end of `loop.log`) for the typical run after the change show 26,553 time points, 372 of them rejected, so the step stays at its limit of 6.81 ps (50 points a DCO cycle) nearly throughout. The run took 104,291 Newton iterations, 3.9 a time point. Of 485 s of analysis, loading the devices took 344 s, factoring 62 s, solving 15 s and the truncation error 12 s, and the remaining 52 s went to event handling and the logic in Icarus. The step is held by the tank's period error (see the note on the ten-cycle run, section CPU time), so what is left to cut is the iteration count and the simulated length.

## Tried and dropped

The tolerances were tried on the live deck of the run before the change, stopped at 30 ns and run in ngspice directly, against the same deck with the default options.

| Change | Gain | Effect | Verdict |
|---|---|---|---|
| `abstol=1e-9` (default 1 pA) | 1.5 % fewer iterations | tank and DTC edges 5 to 9 fs later at 30 ns | too little gained |
| `reltol=2e-3` (default 1e-3) | 5 % fewer iterations | edges 0.5 ps later at 30 ns | moves the figures |
| three warm-up cycles in place of five | live run 422.3 s for 152.6 ns | see below | moves the figures |

With three warm-up cycles (a bench run at tt_27C_1v80 with `WARM_UP` set to 3 for that run only), the live cycles start two places earlier in the fractional sequence. Their DTC codes were 338, 220, 102, 377 and so on, which are the old run's codes from cycle 9 on, the start error came out at 32.86 ps against 31.52, and the errors differed by up to 3.6 ps. power_mw read 28.367. The model comparison refused the run, because the model's own five warm-up cycles still give the old codes. The codes repeat every ten cycles at 2N = 58.7, so the warm-up can't be shortened without moving the live cycles onto other codes.

## Other corners

The slow and fast corners were run once each after the change, as `signoff sim signoff/plumb_edge.toml loop --corner C --out DIR -j 1`, on the same machine at a load average of 5 to 6, with the DTC extracted and the other blocks as schematics.

| Part (CPU s) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| DCO curve fit | 29.7 | 34.9 | 40.1 |
| DTC delay | 16.2 | 12.2 | 11.7 |
| prerun | 123.3 | 79.0 | 81.8 |
| detector fit | 85.7 | 87.9 | 74.3 |
| live run (`loop_cpu_s`) | 488.1 | 491.8 | 547.0 |
| phase fit | 23.5 | 22.9 | 24.6 |
| DTC curve fit | 77.0 | 92.9 | 109.1 |
| whole script (`cpu_s`) | 858.9 (14.3 min) | 837.2 (14.0 min) | 906.5 (15.1 min) |

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| good_cycles | 10 | 10 | 10 |
| power_mw | 28.354 | 23.600 | 31.729 |
| step_error_pct | 15.06 | 61.27 | 15.90 |
| start_error_ps | 31.519 | 49.861 | 33.541 |
| detector_zero_ps | -18.692 | -28.758 | -16.945 |

model_agreement is still missed at ss_125C_1v71 and stays listed. At ss the figures and the ten errors (49.86, 40.47, 40.50, 42.69, 31.14, 31.43, 32.83, 16.46, 21.99 and 23.00 ps) are those of the run with every vector saved and the fits in a worker process (see the note on the model on its block fits, section Results). At ff the figures are those of the same run, except step_error_pct, which read 15.91 there. The live run at ff takes 3 % more time points than at tt (27,335 against 26,553), 2.5 times as many rejected ones (923) and 6 % more iterations (110,097), which is part of its 12 % more CPU.

## Against the budget

The budget for this bench is 36 CPU minutes over the three corners, fits included (plumb-edge architecture, section Benches and runs). The three runs above took 43.4 minutes. The model's fits (DCO curve, detector, phases and DTC curve) were 11.7 of them and are being shortened separately. The bench's own DTC delay, prerun and live runs were 30.9 minutes, and the script, iverilog and Verilator 0.8 minutes. The fits must therefore come in under about 4 minutes for the three corners together before the bench meets its budget at this load, and we have found nothing further in the decks that would come off without moving the figures.
