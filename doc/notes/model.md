# Loop model

The loop model (package `model/`) is an edge-by-edge simulation of the synthesizer in Python, with the RTL itself as the logic. Nothing in it runs at 3 GHz. The DCO is a phase integrator, and every edge that the logic sees (both edges of clk_ref, both edges of fb) is placed at its own time, so the model shows what a linear phase-domain model hides: the bang-bang limit cycle, the DTC's nonlinearity and quantization, the phase spacing errors and the fine modulator. The model bench (`scripts/model_bench.py`, bench `model`) fits the blocks at its corner and then runs the spur sweep, the LMS convergence, the jitter estimate and the design review's runs.

## How a cycle runs

We keep four pending events: the next rising and falling edge of clk_ref, and the next rising and falling edge of fb. The earliest one is taken each time, cocotb advances Verilator to it, and the event is applied.

| Event | What the model does |
|---|---|
| clk_ref rises | The detector samples the level of the delayed feedback edge at the reference edge plus its offset. The level is high from the delayed rising edge until the delayed falling edge, so the sign holds for errors up to fb's high time. Inside the metastable window the decision is drawn from a seeded generator. early and late are driven. |
| clk_ref falls | The logic registers the decision. One femtosecond later the fine bank outputs are read, and the DCO frequency is recomputed from the fitted curve at the coarse code and the bank word (thermometer, binary and dither units). |
| fb rises | The DTC output edge is placed at fb plus the delay of the code in force, from the 1024-point curve. The count just ended is taken off the DCO phase. |
| fb falls | Nothing in the model. The logic passes the next code to the DTC. |

The DCO phase is counted in half periods since the last ideal edge. When it reaches M = 4 (14 + modulus) + ptr - ptr_before, the ideal edge has come, and fb rises after the divider delay plus the timing error of the phase that ptr selects. The phase errors come from the four measured spacings, taken against an even split of the divide-by-2 period. fb falls half a count later, as the selector holds it until the middle of the next count.

The tuning curve, the phase integrator, the count, the feedback path, the DTC and the detector are small functions in `model/analog.py`. The closed-loop cases of `pll_digital` use the same ones, so both benches share one analog model.

The words that an fb edge registers (modulus, ptr, dtc_code) are read at the next event, which is always before they are needed, because the next count is at least 9.5 ns long.

## Parameters

`LoopParams` (model/params.py) holds everything fitted at a corner. `LoopParams.nominal()` gives a set typed in from the first release's block runs at tt_27C_1v80 (schematic), which the tests use.

| Field | Meaning | Nominal | Fitted at the bench by |
|---|---|---|---|
| coarse, f_center, fine_center, k1, k2 | quadratic tuning curve in the fine word at one coarse code | 27, 2.92985 GHz at 256, -83.0 kHz/LSB, 3.4 Hz/LSB² (dco_tune at words 0, 192, 256, 320, 511) | fit_dco_curve |
| k_coarse | frequency per coarse code | -10.67 MHz (a quarter of the fine range) | fit_dco_curve |
| divider_delay | ph0 edge to fb, pointer 0 | 161.5 ps (settling run's divider fit) | fit_phases, worst of the samples |
| phase_spacings | pointer k to k + 1 as the feedback edge sees it | 164.9, 166.7, 168.1, 167.0 ps (phases bench at 3.0 GHz) | fit_phases, the worst of three mismatch samples |
| dtc_delays | fb to the detector's input for codes 0 to 1023 | 460.5 ps + 399.5 ps x code / 1023 with a 2.8 ps bow (dtc bench) | fit_dtc_curve |
| detector_offset, detector_window | flip point and metastable window | -0.035 ps, 0.008 ps (bbpd bench) | fit_detector |
| tail_step_hz, tail_tau | DCO frequency still to come at enable, and the tail filter's time constant | 18 MHz, 1.6 us (estimate for a corner near 100 kHz) | tail_tau from fit_pushing's tail corner; tail_step_hz is not fitted and stays 0 |
| noise | spectra for the jitter estimate | none | fit_dco_isf, fit_dco_noise, fit_tail_noise, fit_timing_noise |

The nominal bow is chosen so that the sagitta over the 174 ps window is the dtc bench's 0.58 ps. At the bench every field comes from the block fits in `model/fits/`, run at the bench's own corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. `python3 scripts/model_bench.py --nominal` runs the model part alone on the nominal set, which is how we work on the model without spending the fits' CPU.

The ideal DTC gain that figures are held against is the reference period over the least-squares slope of the curve from the pedestal code over one DCO half period. The model starts the logic with the product's pedestal of 53 codes at every corner, the register's reset value, because a pedestal held in codes grows with the DTC's delay per code and 53 codes cover 3 sigma of two feedback edges' spacing at each corner (see cml_to_cmos: edge offset under mismatch, section What the DTC must cover).

## Package

The package stands on its own. Its ngspice runner, deck helpers and corner description are in model/ngspice.py, and the DCO tuning runs that the fits need are in model/dco_tune.py. The bench scripts import them from there (scripts/benchlib.py passes them on under their old names), and nothing in model/ imports from scripts/ or edits the import path, which tests/test_model_imports.py checks by reading every import and by importing the package without scripts/ on the path. The simulator process that runs the cases imports each case's module from the folder where the caller found it.

## The logic

`model/logic.py` compiles `pll_top` with Verilator (timescale 1 fs) through `cocotb_tools.runner`, once per run folder, and runs a list of cases in one simulator process. A case is a coroutine named by module and function, called with the logic handle and its arguments, and its return value comes back to the calling process. A case that raises fails the whole call.

A start in lock loads the presets as the sequencer would: rstn is pulsed, then preset_load and gain_load are held for two falling edges of clk_ref (the second registers G / (I + F)), and fb_preset_load for one fb edge, which stands for the edge with the preset phase. The first DTC edge is then placed at the requested error from the detector's zero.

A channel write keeps the DCO and divider running. The new channel, band and fine word (as band search and frequency acquisition would leave them, 0.4 MHz off) are applied, preset_load is held for the next falling edge of clk_ref, and fb_preset_load for the next fb edge, with that edge's own phase as ptr_preset and a zero residue. G and the offsets are held in the LMS.

A reference cycle costs about 120 us of CPU (Python event loop plus Verilator), measured over 3000 cycles at 2N = 58.7. Outputs are read through the simulator object's integer read and inputs written straight to it, because cocotb's value property rebuilds a LogicArray from a string on every read.

## Figures of the bench

The model bench runs every case that a row or a check needs, then the C bring-up code's cases on the same fits (lock_time_us, lock_runs, bringup_error_paths; Bring-up code). The design review's cases that no row needs run only in the model_review bench (`python3 scripts/model_bench.py --review`, and `make model-review` at the three corners), which leaves out the bring-up cases. All of it runs in one process: the fits one after another, then one simulator process for every model case.

| Figure | Run |
|---|---|
| lms_cycles | LMS from the register block's reset gain (40000 codes a period) on 2N = 58.7, 58 + 2^-7 and 58.5 + 2^-7, and the bring-up code from the same gain through the sequencer on 58 + 2^-7, 60 - 2^-7 and 59 - 2^-9 (counted from the enable, Bring-up code), the most cycles any of them takes until its gain error stays within 3 % |
| dtc_gain_error_pct | the worst of those six runs' mean gain over their last 4096 cycles and of every sweep window's mean gain, each against the ideal of its channel |
| frac_spur_dbc | worst tone at the DCO over the sweep: 58.6667, a write to 58 + 2^-7, 57.6, and 2N within 2^-7 and 2^-12 of 57, 57.5, 58, 58.5, 59, 59.5 and 60 on each side that the register block accepts |
| sweep_lock_min | the least share of a sweep window's cycles with the lock flag set (project row, at least 1) |
| frac_spur_noisy_dbc | the sweep's 57.6 and 2^-7 channels again with every fitted noise sequence in, no row, model_review bench only |
| dtc_clipped_codes | reference cycles whose DTC code sat at 1023 or at 0, where the logic saturates it, over the three LMS runs from the reset gain and the spur sweep, settling included |
| jitter_ps, jitter_SOURCE_ps, jitter_parts_rss_ps, jitter_noiseless_ps | integrated 10 kHz to 50 MHz at the output over 2^17 cycles on 2N = 58.7, each source's part the total less the run without it, an estimate (see Jitter) |
| jitter_worst_spur_channel_ps | the same with every source in, on the channel with the noiseless sweep's worst spur, no row, model_review bench only |
| r3_* | converge on 57.6, write 59.99 with G held: gain error and spur at the lock flag and 10 us later |
| r4_spur_gain_3pct_dbc, r4_spur_gain_1pct_dbc | near-integer sweep with G forced 3 % and 1 % high, model_review bench only |
| r5_spur_dbc, r5_residual_ps | 5 ps planted on phase 1, on 2N = 58 + 2^-7 and 60 - 2^-7: spur and what the offsets leave, model_review bench only |
| u1_third_*, u1_triple_* | LMS from a third and from three times the ideal gain (clipped to the 18-bit word) |
| u5_* | 2N = 60 then 58 with a drift of 15 MHz a millisecond, then a write to 57.6 |

Spurs are taken from the DCO's excess phase at each reference edge, which the integrator gives directly, by `model/spur.py`. The search starts six bins up, the flat-top window's main lobe and one bin, so every slow pattern is read. With e the distance of 2N from its nearest integer or half, the residue repeats at e f_ref, the pointer's pair of phases changes at e f_ref / 2 near 58, and its resting phase moves at e f_ref / 4 near 60. A pointer sequence run through an FFT shows nothing slower, but the model showed a tone at e f_ref / 8 near 60 (98 kHz on 60 - 2^-7), from the phase offsets' LMS, which learns each phase only as the pointer leaves it and overshot every handover until its step was cut (Phase offsets overshooting the handovers near 60). The windows near 60 stay sized for that tone. Each window is the power of two that puts the channel's slowest pattern six bins up, and 2^13 cycles at least, so 60 - 2^-12 takes 2^18 cycles, 58 +- 2^-12 takes 2^16 and the other 2^-12 channels 2^15. A tone exactly at 50 MHz, which the pointer's alternation near 58 gives, is its own image, and its bins are not doubled.

The sweep runs as one chain from the converged gain. The LMS first settles for 8192 cycles on 2N = 58.7, and every channel is then written in turn as band search would leave it and settles for 4096 cycles before its window, with G and the offsets carried over as on the chip. 58.6667 pairs every phase with one residue, where the offsets and G can't be told apart (S4), so it is read after a start elsewhere, as a PHY changing channel would see it. Once the LMS runs have given the converged gain, the bench sends every later run to three simulator processes at once (the sweep, the jitter runs, and the design review's runs with the noisy sweep and the drift runs), each with its own build of the RTL. The builds cost about a minute and a half of CPU more (527 against 429 CPU s for the runs after the fits at ff_n40C_1v89, model), and the runs take about a third of the wall time. The noisy figure leaves out the 2^-12 channels, whose long windows would double the bench's time.

The bench runs the LMS at lms_mu = 3. At the register block's reset value of 6, G moves about a quarter code a cycle from the reset gain, and in a nominal run it had moved 6700 of the 14800 codes needed after 30,000 cycles, so lms_cycles would miss 40,000 at that setting.

## Jitter

The jitter figures are estimates. Noise sequences with fixed seeds, shaped to the simulated spectra, delay every feedback edge (the DCO and its tail), move every reference edge (the source and its buffer) and delay every DTC output edge (the DTC and the detector). The output's phase is read at the ideal reference instants, the reference's start plus whole periods, from the DCO's phase integrator less the DCO noise of the feedback edge just taken. Read at the noisy reference edge instead, the record would be the loop's tracking error, which holds the reference noise in full out of band and cancels it in band, where the output does the opposite. In a noiseless run both instants are the same number, so every noiseless figure (the spur sweep, the LMS runs, R3 to R5, U1, U5 and the drift runs) stays exactly as it was, and the runs below gave them line for line as before. The noisy sweep now reads the output too and moved by up to 1.2 dB (frac_spur_noisy_dbc -41.3, -38.8 and -30.0 dBc at tt, ss and ff).

Two cases in tests/test_model_loop.py hold the read point, with LoopParams.nominal() on 2N = 58.7. They put 2 ps rms of white noise and two 1 ps tones on the reference edges or on the feedback edges. The white noise sets the detector's gain, so the loop's bandwidth is about 450 kHz (sqrt(2/pi) / 2 ps times the 0.071 ps proportional step, times f_ref / 2 pi). The tones sit on exact bins of the 2^15-cycle window, at a twentieth of that bandwidth (21 kHz) and at ten times it (4.5 MHz). From the reference, the output carries the in-band tone at 1.01 ps and the out-of-band one at 0.09 ps. From the DCO it carries 0.03 ps and 1.01 ps. Read at the noisy reference edge, the reference's tones come out at 0.03 and 1.01 ps, so the tests' limits (0.8 to 1.3 times in band and under 0.3 times out of band for the reference, and the mirror image for the DCO) catch a swapped read.

Every run starts from the converged gain and settles for 8192 cycles first.

| Run | Channel (2N) | Cycles | Noise |
|---|---|---|---|
| all | 58.7 | 2^17 | every source |
| without_SOURCE, one for each source | 58.7 | 2^17 | every source but one, with the same sequences for the rest |
| noiseless | 58.7 | 2^15 | none |
| worst spur | the noiseless sweep's worst | 2^17 | every source, run after the sweep |

jitter_ps is the run with every source in. Each source's part is the total less the run without that source, in power, so part = sqrt(total^2 - without^2). When the run without a source reads more than the total, the part is clamped at 0 and the bench prints a note saying so. jitter_parts_rss_ps is the root-sum-square of the parts. jitter_noiseless_ps is the noiseless run (limit cycle, DTC quantization and nonlinearity, fine modulator), and it is no part of the sum, because noise dithers the limit cycle away.

In a linear loop with independent sources the parts would add up to the total in power. The bang-bang detector is not linear, and its gain falls as the noise at its input rises. At tt the detector sees 1.37 ps rms with every source in and 0.49 ps without the DTC and detector noise, so that run has a loop nearly three times wider, which also takes out more of the tail's noise. The DTC and detector part then carries some of the tail's share as well, and the parts' root-sum-square comes out above the total.

Two runs with the same sequences also differ by the loop's own scatter, because one changed decision moves the whole trajectory after it. We measured it by repeating the all run once with the detector's metastability seed changed and once with 0.05 ps rms of white noise added at the DTC, whose own part at the output is well under 0.01 ps. Taken as parts, these null runs read 0.06 and 0.05 ps at tt, 0.11 and 0.14 ps at ss, and 0.26 and 0.31 ps at ff, over 2^17 cycles. A part below those figures is not resolved and can clamp at 0, as the DCO's does at tt, and the DCO and reference parts at ss are below it too. Over 2^15 cycles the same null runs read up to 0.12 ps at tt, as large as the reference part there, so every run without a source is as long as the total run. At ff the scatter does not shrink with the length, because it comes from a few slewing events (below).

The figures below come from scripts/model_bench.py's run_bench on each corner's block fits, saved from an earlier fit at that corner (model, DTC extracted, the rest schematic). At tt a whole `signoff sim signoff/plumb_edge.toml model --corner tt_27C_1v80 -j 1` run made the same fits and gave the same figures. All are estimates in ps.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| jitter_ps | 0.488 | 0.893 | 1.427 |
| jitter_dco_ps | 0, clamped (0.489 without) | 0.047 | 0.902 |
| jitter_tail_ps | 0.321 | 0.220 | 1.405 |
| jitter_reference_ps | 0.130 | 0.058 | 0.507 |
| jitter_dtc_detector_ps | 0.423 | 0.849 | 0, clamped (1.437 without) |
| jitter_parts_rss_ps | 0.547 | 0.880 | 1.745 |
| jitter_noiseless_ps | 0.153 | 0.214 | 0.129 |
| jitter_worst_spur_channel_ps | 0.706 on 60 - 2^-12 | 0.896 on 59 + 2^-12 | 1.664 on 59 + 2^-7 |
| larger null run, as a part | 0.06 | 0.14 | 0.31 |
| jitter_ps read at the noisy reference edge (before) | 0.611 | 0.978 | 1.490 |

Once the timing noise fit read the DTC stage by stage (Timing noise: the DTC and the detector at the slow corner), the clean-clone run of 543b4f8 gave jitter_ps 0.266, 0.838 and 1.355 ps at tt, ss and ff, with parts of 0.032, 0.187 and 0.698 (DCO), 0.130, 0.209 and 1.333 (tail), 0.151, 0.224 and 0.316 (reference) and 0.119, 0.794 and 0.342 ps (DTC and detector), whose root-sum-square is 0.234, 0.871 and 1.575 ps (model bench, estimate).

The jitter figures elsewhere in this note come from earlier runs, which read the phase at the noisy reference edge and took each part as a run with that source alone, less the noiseless run (jitter_deterministic_ps) in quadrature.

At ff the tail and the DCO noise together make the loop slew a few times a run. The normal gear's proportional step can hold a frequency error of 0.25 LSB (21 kHz), and when the noise moves the DCO further than that, the detector's error keeps its sign for up to 315 cycles while the integral catches up, and the output runs 15 ps away (25 ps in one of the null runs) before it snaps back. The all run at ff spent 702 of its 2^17 cycles beyond 8 ps, in 6 such events. At tt and ss the all run stayed within 3.7 ps, and its error kept its sign for at most 29 cycles. Leaving out either the tail or the DCO noise removes most of these events, so both parts at ff are large and their root-sum-square exceeds the total. This is also a likely cause of the lock flag's drops in the noisy sweep at ff, which have not been traced. In the clean-clone run of 543b4f8 that sweep's worst channel at ff, 60 - 2^-7, read -30.0 dBc at 81.8 kHz with 2.39 ps rms and the flag set for 84.4 % of the window, against -34.4 dBc in the run before, whose only noise change there was the DTC's and reference buffer's timing figures (model bench, estimate, no row). The cause proposed here is not yet shown, and the fix it points to, a proportional step that can follow the noise's slew, has not been tried (loop_slew_ff, frac_spur_noisy).

The jitter runs take about 0.74 million reference cycles in their process (0.34 million before), and the worst-spur run takes 0.14 million more after the sweep. The sweep's process is still the longest, so only the worst-spur run adds wall time. The model part after the fits took 559, 589 and 584 CPU s at tt, ss and ff on the saved fits, against 522, 522 and 487 CPU s for the same runs before this change, and the whole signoff run at tt took 1326 CPU s, 808 of them in the fits.

## Results

`signoff sim signoff/plumb_edge.toml model --corner tt_27C_1v80` with every parameter from the block fits (model on schematic fits, estimated wire loads). The fits chose coarse code 26, -83.6 kHz/LSB, a divider delay of 151.5 ps, a DTC of 448.7 ps plus 398.9 ps over the codes and a detector offset of -12.8 ps. The worst of three phase samples (seed 3) put the four pointers at 1.52, -1.48, -5.41 and 5.37 ps from an even grid.

| Figure | Value | Limit |
|---|---|---|
| lms_cycles | 7379 | at most 40000 |
| dtc_gain_error_pct | 0.04 | at most 3 |
| frac_spur_dbc | -35.2 (2N = 58 + 2^-12) | at most -35, stretch -45 |
| jitter_ps (estimate) | 0.52 | at most 2.0, stretch 1.7 |
| jitter_deterministic_ps, jitter_dco_ps, jitter_tail_ps, jitter_reference_ps, jitter_dtc_detector_ps (estimates) | 0.30, 0.08, 0.18, 0.37, 0.13 | |
| u1_third_cycles, u1_triple_cycles (2.60 times, the word's limit) | 8386, 20113, both locked | within 40000 |
| r3: lock, gain error at lock and 10 us on, spur at lock and 10 us on | 576 cycles, -0.61 %, -0.87 %, -53.7 dBc, -48.2 dBc | |
| r4_spur_gain_3pct_dbc, r4_spur_gain_1pct_dbc | -31.2, -36.9 | |
| r5_spur_dbc, r5_residual_ps | -35.9, 6.2 | |
| u5: lock, gain error at lock, spur at lock, G moved on the integer channels | 1344 cycles, -0.01 %, -78.7 dBc, 0 % | |
| cpu_s (fit_cpu_s) | 772 (637) | 600 a corner |

The sweep's channels after the LMS:

| 2N | Spur (dBc) | At (kHz) | Gain error (%) | rms error at the detector (ps) |
|---|---|---|---|---|
| 57.6 | -80.6 | 23500 | -0.21 | 0.42 |
| 58 + 2^-7 | -53.1 | 777 | -0.28 | 0.48 |
| 58 - 2^-7 | -52.2 | 783 | -0.26 | 0.51 |
| 58 + 2^-12 | -35.2 | 35 | -0.27 | 3.87 |
| 58 - 2^-12 | -42.3 | 38 | -0.25 | 0.43 |
| 58.5 + 2^-7 | -80.0 | 24906 | -0.02 | 0.50 |
| 58.5 - 2^-7 | -81.8 | 30747 | +0.07 | 0.50 |
| 58.5 + 2^-12 | -85.6 | 30444 | +0.24 | 0.44 |
| 58.5 - 2^-12 | -85.7 | 26386 | +0.24 | 0.44 |
| 58.6667 | -76.5 | 33332 | +5.91 | 0.57 |
| 58 + 2^-7 after 58.6667 | -51.4 | 780 | -0.33 | 0.48 |

At ff_n40C_1v89 the same bench gave lms_cycles 3715, dtc_gain_error_pct 0.38, frac_spur_dbc -37.5 (58 + 2^-12, 2.5 ps rms there), jitter_ps 1.51 as an estimate (tail 1.22, reference 0.34, deterministic 0.20, DCO 0.18, DTC and detector 0.05), r4 figures of -35.1 and -39.2 dBc, and r5_spur_dbc -32.4 with 16.4 ps left on phase 2 at 60 - 2^-7. U1 could start only 1.37 times high there, because the ideal gain (47900 codes a period) leaves little room in the 18-bit word. It took 888 CPU seconds, 766 of them in the fits.

At ss_125C_1v71 (after the detector fit's skew window was widened for the slow DTC) the bench gave lms_cycles 12330, dtc_gain_error_pct 0.37, frac_spur_dbc -35.5 (58 + 2^-12, 7.4 ps rms there), jitter_ps 0.97 as an estimate (DTC and detector 0.76, reference 0.46, deterministic 0.31, DCO 0.10, tail 0.06), r4 figures of -38.0 and -41.9 dBc, R3 spurs of -39.0 dBc at the lock flag and -41.0 dBc 10 us later, and r5_spur_dbc -31.9 with 33.3 ps left on phase 2 at 60 - 2^-7. U1 started at a full three times there and took 15723 cycles. On 2N = 58.6667 the gain ended 9.0 % off. It took 821 CPU seconds, 698 of them in the fits.

With LoopParams.nominal() (`--nominal`, lms_mu = 3) the same run gave lms_cycles 7301, frac_spur_dbc -52.9 and r4 figures of -36.5 and -43.6 dBc. The fitted run is worse near integers because its worst phase sample is 5.4 ps off where the nominal set is 1.8 ps off.

### The design review's cases

The cases that no row needs run in the model_review bench, which makes the same fits and the same row cases first. `signoff sim signoff/plumb_edge.toml model_review --corner C` at each corner on 3dc3bda gave the figures below (model on fits, DTC extracted; jitter an estimate).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| r4_spur_gain_3pct_dbc, r4_spur_gain_1pct_dbc | -36.1, -44.0 | -36.7, -46.5 | -36.4, -43.7 |
| r5_spur_dbc, r5_residual_ps | -48.8, 0.39 | -46.4, 0.49 | -46.1, 0.34 |
| frac_spur_noisy_dbc (estimate) | -46.6 | -40.7 | -34.4 |
| jitter_worst_spur_channel_ps (estimate) | 0.42 on 57 + 2^-7 | 0.85 on 60 - 2^-7 | 1.43 on 58.5 + 2^-12 |
| frac_spur_dbc, the same sweep as the model bench's | -47.92 | -43.85 | -43.89 |

At ff the noiseless sweep read -43.89 dBc here and -44.09 dBc in the model bench of the clean-clone run, with the same fits, because here the noisy sweep runs before it in the same simulator process. So a case's result depends on the cases before it, and some state of the logic outlives the reset between cases; tt and ss came out the same to the last digit (model_case_state).

## Known failures

Near integer channels the phase offsets do not settle. On 2N = 58 + 2^-12 the pointer alternates between two phases for about 4096 cycles at a time, and the offsets wander with it, so the detector sees 3.9 ps rms against 0.4 ps on 58 - 2^-12, and the spur is -35.2 dBc. On 2N = 60 - 2^-7 the pointer rests on one phase for 128 cycles at a time. In the nominal model the offsets wandered there to (13, 58, 27) codes with nothing planted and to (-23, -70, -31) with 5 ps planted, giving 6 to 8 ps rms and spurs of -42 and -28 dBc. With the LMS off and the ideal gain, the same channel runs at 0.34 ps rms, so the divider and DCO model are not the cause. In the fitted run R5 left 6.2 ps on phase 3 at 60 - 2^-7.

On 2N = 58.6667 the gain still ends 5.9 % off, with the offsets taking up the rest, although the spur stays at -76.5 dBc. After the write to 58 + 2^-7 the gain comes back to 0.33 %.

## CPU time

The block fits took 637 CPU seconds at tt_27C_1v80 in the results run, so the bench needed 772 in all against 600 a corner. After the cuts given in Block fits for the loop model (section CPU time), which are KLU for the transients, a shorter coarse search, and a coarser step limit for the DTC curve, the same bench took 655 CPU seconds, 531 of them in the fits, on a busy machine, and an earlier run on a quieter machine spent 351 s in the fits. The model part takes about 125 s, so the bench is within its budget only when the machine is not loaded. At ss_125C_1v71 the bench after the cuts took 499 CPU seconds, 383 of them in the fits (821 and 698 before).

That run after the cuts (model on schematic fits) gave lms_cycles 7362, dtc_gain_error_pct 0.006, frac_spur_dbc -36.4 (58 + 2^-12, 3.8 ps rms there), jitter_ps 0.52 as an estimate (reference 0.34, deterministic 0.32, tail 0.14, DCO and DTC with detector below the deterministic part), r4 figures of -30.6 and -36.4 dBc and r5_spur_dbc -42.4. The fits moved by less than their tolerances, but R5 left 31.9 ps on phase 2 at 60 - 2^-7 against 6.2 ps before. The offsets wander on that channel (see the known failures), and this run alone does not tell whether the small change of the DTC curve or the logic merged since then moved them.

At ss_125C_1v71 the run after the cuts gave lms_cycles 12325, dtc_gain_error_pct 0.45, frac_spur_dbc -40.9, jitter_ps 0.97 as an estimate (DTC and detector 0.82, reference 0.45, deterministic 0.31), r4 figures of -37.4 and -41.7 dBc, R3 spurs of -40.0 dBc at the lock flag and -41.2 dBc 10 us later, and r5_spur_dbc -35.1 with 15.3 ps left.


The second round of cuts (Block fits for the loop model, section CPU time) shortened the phase fit and loosened the detector's time-step tolerance, and took the bench at tt_27C_1v80 from 757 to 628 CPU seconds on a busy machine. The model's figures after the cuts (model on schematic fits) are set against the baseline run below. The detector's offset moved by 0.073 ps with the cuts, so we also ran the model part alone on the baseline's fits with only that offset moved by 0.073 ps. That run shows how far the bang-bang loop's figures scatter from a change this small, and it is the tolerance we hold the cuts to.

| Figure | Baseline | After the cuts | Baseline fits, offset moved 0.073 ps |
|---|---|---|---|
| lms_cycles | 7392 | 7428 | 7392 |
| dtc_gain_error_pct | 0.004 | 0.032 | 0.008 |
| frac_spur_dbc, at 2N = 58 - 2^-7 in all three | -49.2 | -47.2 | -49.8 |
| r4_spur_gain_3pct_dbc, r4_spur_gain_1pct_dbc | -37.5, -46.3 | -37.4, -46.0 | -37.4, -46.7 |
| r3 spur at lock, 10 us on | -49.1, -50.9 dBc | -53.3, -51.6 dBc | -51.1, -51.0 dBc |
| r5_spur_dbc, r5_residual_ps | -48.5, 1.13 | -49.7, 1.81 | -47.0, 1.42 |
| u5 lock, spur at lock | 1344, -78.3 dBc | 1344, -78.9 dBc | 1344, -79.2 dBc |
| jitter_ps (estimate) | 0.515 | 0.523 | 0.524 |
| jitter_deterministic_ps, jitter_reference_ps | 0.307, 0.355 | 0.308, 0.365 | 0.300, 0.359 |
| jitter_tail_ps, jitter_dco_ps, jitter_dtc_detector_ps | 0.179, 0.062, 0.016 | 0.109, 0.000, 0.000 | 0.196, 0.098, 0.112 |

Every spur stays within 2.5 dB of the baseline, as in the offset-only run, except R3's at the lock flag, which is taken over the 4096 cycles from the lock flag after a channel write and moved 4.2 dB (2.0 dB in the offset-only run). Cycle counts stay within 1 %, gain errors within 0.25 percentage points, and R5's residual within 0.7 ps. The small jitter parts are differences of nearly equal figures and move between 0 and 0.2 ps with any change, while jitter_ps holds to 0.01 ps.
