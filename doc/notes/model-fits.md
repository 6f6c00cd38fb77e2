# Block fits for the loop model

The loop model takes every parameter it needs from short ngspice runs that the model bench makes at its own corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The fits live in `model/fits/`. Each one is a function that takes a `Corner` (from `scripts/benchlib.py`) and returns a small dataclass with the fitted values and the CPU seconds its runs took. `model.fits.fit_all(corner)` runs them all in an order that hands the DCO's coarse code and impulse sensitivity on to the fits that need them.

Every deck drives its block the way the loop does. Supplies and both grounds go through the package model, the logic's drivers are kit buffers on their own pair (vddl and vssl), and each block is loaded by its next stage.

| Function | Returns | What runs |
|---|---|---|
| `fit_dco_curve` | `DcoCurve`: coarse code, f_center, k1, k2, k_coarse | `benchlib.fit_dco_from_transistors` from the nominal band, mid word at every code passed and words 64 and 448 at the last |
| `fit_pushing` | `DcoPushing`: df/dI of the tail, df/dV of vdda and of the code drivers, tail corner | four 5 ns transients and one .ac |
| `fit_dtc_curve` | `DtcCurve`: 1024 delays, bit weights, grid residuals, last code in use | two transients, one code a reference cycle: the bits, then a grid over the codes in use |
| `fit_detector` | `DetectorFit`: offset, metastable window | seven or eight transients with the feedback edge placed, at most 16 |
| `fit_phases` | `PhaseFit`: four spacings, path delays | one transient of the divider with the pointer stepped |
| `fit_dco_isf` | `DcoIsf`: impulse sensitivity at 20 phases | one transient with 20 charge kicks |
| `fit_dco_noise` | `DcoNoise`: white and flicker FM of the core | .noise at 8 points of the cycle |
| `fit_tail_noise` | `TailNoise`: tail current and bias noise as FM | .noise of the tail current and of vbp |
| `fit_timing_noise` | `TimingNoiseFit`: jitter of the reference buffer, DTC and detector | three decks: the edge transient for the slopes, the held DTC chain's .noise and the reference buffer, ramp DTC and detector's .noise |

## DCO

The tuning curve comes from `benchlib.fit_dco_from_transistors`, which looks for the coarse code nearest 2.935 GHz at mid fine word and fits a quadratic through words 64, 256 and 448 at the code it settles on, each code it passes on the way run at word 256 only, all in one ngspice session (Shorter block fits, The DCO). We start it on the band that `LoopParams.nominal()` gives the channel (code 27) and make the first jump with the nominal set's coarse step (-10.67 MHz), so the search needs no probe run at a neighbouring code. At typical it runs codes 27 and 26 and stops, and k_coarse is the step between those two. A search that is right on its first code still runs the next code at mid word, because the step must be measured.

Pushing is measured on an oscillator built from its leaves (dco_core, both banks, coil_pi and div2_cml as the load), fed by the bias cell itself with the tail filter in place. The bank code drivers are the same kit buffers as in the `dco` subcircuit, but on a supply of their own (vddc), so the push of the drivers' supply (the fine units' capacitance follows their code lines) can be told apart from that of the core. In the chip both sit on vdda, so the total vdda push is the sum of the two figures. The tail step is a 4 uA pull on the bias output, and df/dI is the frequency change over the change of the core's supply current. An .ac run from the bias output to the tail gate gives the filter's corner, which stands in for the tail's start-up time constant (tau = 1 / (2 pi f)).

## DTC

The whole 1024-code curve comes from two transients at the loop's 100 MHz rate, one code a reference cycle. The input is driven from vddd through two kit buffers, as the selector drives fb in the loop and as the dtc bench drives it. The code bits come from kit buffers on the logic's supply, and each code lands 0.3 ns after the input's falling edge, as the logic writes it. The detector loads the outputs with its clock held low, which is how it loads them in the loop just before it samples. The tolerances are the dtc bench's (`reltol=1e-4 trtol=1 chgtol=1e-15`) with a 20 ps step limit, and delays run from the input's mid-rail crossing to the first crossing of out_p - out_n.

The first run measures code 0 twice, each single bit and full scale in a fixed-seed random order after a warm-up edge at code 0 (seed 83, which puts code 0 once after 1023 and once after 512). Its bit-weight sum gives the codes the loop uses. They run from the pedestal (code 53) to the code half a DCO period above it, and 30 codes further for the phase offsets. We take the half period of the lowest channel in the model's spur sweep (2N = 57, 175.4 ps), because the half period at 3.0 GHz would leave the sweep's low channels about 11 codes short at ss_125C_1v71. The second run measures a grid over those codes, in its own random order and with code 0 once more. It takes a code about every 10 ps and, about every 20 ps, the code just below a carry as well, so that the larger carries are measured on both sides. Above the codes in use it takes every 128th code.

| Corner | Code (ps) | Grid step (codes) | Both sides of the carries | Last code in use | Codes measured | Edges | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss_125C_1v71 | 0.773 | 16 | every 32 codes | 305 | 41 | 45 | 215 |
| ff_n40C_1v89 | 0.238 | 32 | every 64 codes | 817 | 47 | 51 | 260 |

These come from the fit alone, in the environment that `signoff sim` gives the model bench at each corner (extracted DTC), with the two corners run side by side. At tt_27C_1v80 (about 0.43 ps a code) the same rule takes a code every 32 and both sides of the carries every 64. The fit has not run there in this form.

The curve is the bit-weight sum plus the residual of every measured code against it, interpolated linearly over code, so it passes through each measurement. Code 0 is the mean of its three edges, and their spread is printed as repeat_error_s (0.07 ps at ss_125C_1v71 and 0.06 ps at ff_n40C_1v89).

### Carries

The first plan, a grid every 16 codes on the bit-weight sum, missed code 255 at ss_125C_1v71 by 1.57 ps. Each bit weight is measured from code 0, so it carries the bow at its own code, and the weights of bits 0 to 7 add up to 1.6 ps more than code 255 gives. The residual therefore steps at every large carry instead of following a smooth line, and a grid that meets it only at 256 spreads the step over the 16 codes below. Measuring the code below the carry too pins the residual on both sides of it.

We judged the fit's codes against two dense runs of the same deck, every code from 0 to 335 at ss_125C_1v71 and from 0 to 799 at ff_n40C_1v89, in random order and with the detector's clock still running. The curve built from each set of codes was compared with the dense run over the codes in use (53 to 305 at ss, and 53 to 767 at ff, where the dense run holds the grid on both sides).

| Codes measured | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|
| the earlier fit: the bits and every 192nd code | 0.94 ps at code 261 | 0.80 ps at code 763 |
| the bits and every 16th code | 1.57 ps at code 255 | 0.99 ps at code 511 |
| the same codes joined by straight lines | 0.73 ps at code 255 | 0.78 ps at code 767 |
| this fit's codes | 0.08 ps at code 284 (0.03 rms) | 0.17 ps at code 621 (0.05 rms) |

At ff_n40C_1v89 the largest gaps lie on single codes. A code's delay there depends on the code before it, and two random-order runs of the same deck measured the same codes up to 0.2 ps apart, so that corner has little of the 0.2 ps to spare.

### The check against the dtc bench's sweep

The plan checks the fit against the dtc bench's full sweep within 0.2 ps, failing the bench when it misses. `planned_codes` gives the fit's codes from a sweep's bit weights and `curve_from_measurements` builds the curve from the sweep at those codes, so a sweep that holds every code can be held against the curve the model would build from it. On the dense run at ss_125C_1v71 that check reads 0.083 ps at code 284.

The dtc bench's sweep holds 38 codes (the bits, 28, both sides of the carries every 64 codes, 928 and full scale), not every code. A first post script asked the sweep for every code of the fit and failed the bench at both corners run, because the sweep lacks 18 of the fit's codes at ss_125C_1v71 and twelve at ff_n40C_1v89. Both sweeps over the fit's codes at all three corners would take the nominal run from about 8 to about 20 CPU minutes.

The check now runs the other way round, in the main configuration's dtc bench (scripts/dtc_bench.py). The bench runs benches/dtc.sp on the corner's netlist and, in a worker beside it, the model bench's own DTC fit (`fit_dtc_curve`, the same decks at the same corner). The fitted curve, which is defined at every code, is then read at each code that the random-order sweep measures between the pedestal (code 53) and the fit's last code in use. The two decks launch and load the DTC differently (the bench loads each output with a kit inverter and 3 fF and times d_p alone, the fit loads them with the detector and times out_p - out_n), so their mean difference over those codes is taken out and only the shape is judged. The bench fails when any code lies more than 0.2 ps off, or when fewer than four codes fall in the codes in use. The gap to the ordered sweep is printed beside it. A mismatch sample runs the deck alone, because the deck leaves its random-order sweep out and the model's fit describes the nominal die.

The bench's figures (INL, range, bits, bow, supply sensitivity and the order gap) came out the same to the printed digit as the deck bench's at all three nominal corners, against the clean-clone run of 149b433.

| Corner | Codes compared | Gap to the random-order sweep | Gap to the ordered sweep | Fit CPU (s) | Deck CPU (s) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 14 (53 to 481) | +0.068 ps at code 448 | -0.054 ps at code 128 | 146 | 315 |
| ss_125C_1v71 | 8 (53 to 305) | +0.091 ps at code 64 | +0.077 ps at code 64 | 176 | 302 |
| ff_n40C_1v89 | 24 (53 to 817) | +0.138 ps at code 768 | +0.122 ps at code 447 | 197 | 304 |

(`signoff sim signoff/plumb_edge.toml dtc --corner CORNER --samples 0`, and `--samples 2` at tt_27C_1v80, whose two mismatch samples ran the deck alone; extracted DTC.) At ff_n40C_1v89 the gap is 0.138 ps, so that corner keeps about 0.06 ps of the 0.2.

What the check covers: at every corner each code that it compares is also one that the fit measures itself. The sweep's codes in use are 63, 64, 127, 128 and so on, both sides of the carries every 64, and the fit takes every 16th or 32nd code and the code below every 32nd or 64th. So the check holds the fit's deck against the bench's deck at shared codes, and catches a fit deck whose drive, load or tolerances bend the curve away from the bench's, as the first comparison below did. It does not check the straight lines that join the fit's codes. Those rest on the two dense runs above (0.08 ps at ss_125C_1v71 and 0.17 ps at ff_n40C_1v89), and codes between the fit's own in the bench's sweep, for example every code 8 past a multiple of 16, would check them at about 16 more edges a run. That is listed as dtc_fit_between. The fit adds 1.4 to 1.9 CPU minutes to each nominal run, after the deck in the bench's own process.

### Fit against the dtc bench

The fit and the dtc bench ran at ss_125C_1v71 and ff_n40C_1v89 (the fit as above, the bench by `signoff sim signoff/plumb_edge.toml dtc --corner CORNER --samples 0`, extracted DTC). The table gives the fit's delay less the bench's at the bench's codes in use, with the offset at code 64 taken out, the first code in use that both measure.

| Corner | Largest gap | Elsewhere |
|---|---|---|
| ss_125C_1v71 | -0.15 ps at code 256 | a steady trend: -0.04 ps at 127 and -0.11 ps at 192 |
| ff_n40C_1v89 | +0.13 ps at code 447 | within 0.09 ps |

Both lie inside 0.2 ps. What is left at ss_125C_1v71 comes from the load and the crossing, not the fit. The bench loads each output with an inv_1 and 3 fF and times the rise of d_p alone. The fit's deck with the bench's load, its codes and its order reproduces the bench's d_p delays within 0.014 ps at ss_125C_1v71 and 0.10 ps at ff_n40C_1v89, at the codes that both measure.

The first comparison missed by more, -0.20 ps at code 255 at ss_125C_1v71 and -0.37 ps at 703 at ff_n40C_1v89. The detector's clock then fell with the DTC's input edge, so its reset transient lay a code-dependent distance ahead of the crossing. Holding the clock low moved the delays by up to 0.27 ps over the range (same codes and order at both corners). At ff the carries were then measured on both sides only every 128 codes, and code 703 sat on a carry measured from one side. Two earlier changes brought the deck in line with the bench: the input had come from the logic's supply, and chgtol was at its default, which moved the delays at ff_n40C_1v89 by up to 0.27 ps against 1e-15 (code 768, two runs of 19 edges).

## Detector

The offset is the phase error (DTC output crossing minus the clk_ref crossing) at which the decision flips. The reference buffer, DTC (code 517) and detector are driven as in the loop, and the feedback edge is placed by a PWL source, one placement a reference cycle. clk_ref carries the analog top's estimated wire load, read from its netlist (10 fF), because the flip moves with clk_ref's edge rate (Detector fit: clk_ref without the analog top's wire). A first cycle measures the skew from the source to the phase error. A coarse sweep (+10, -4, -16 and -30 ps, moved by 40 ps if the decision does not flip inside it) finds the flip, and every run ends 0.2 ns after its last sample (Shorter block fits, The detector and the phases). Runs of four points then narrow the bracket until it is 0.2 ps or less, or until a run fails to halve it, at most six runs. The coarse and fine runs use `reltol=1e-4 trtol=3`, because the default tolerances with a 20 ps step moved a measured error by up to 2.5 ps. The tighter `trtol=1` that we used first costs about 30 % more and gives the same errors to 0.2 ps (see CPU time).

Every step works on the errors that were measured, not on the targets. Each cycle of a run is still placed against its own skew, because the reference buffer's bias tee has not settled in these short runs and its delay falls by about 0.8 ps a cycle (ff_n40C_1v89). That drift is the same in every run, so the next run takes it cycle by cycle from the clk_ref edges of the last one, together with the mean delay of the DTC path. Points then land within about 0.3 ps of their targets, and within 0.1 ps once the fine runs have started (see Model: the detector's window).

Two check runs follow the zoom. Each places one probe on either side of the flip, straight after a point 1.2 ps away on the other side (+1.2, -0.1, -1.2, +0.1 ps, then the same with 0.3 ps), so that every probe is decided against the opposite history, as in the locked loop. A decision there against the sign widens the bracket to enclose it, and the next pass then doubles every distance, up to three passes. `stop` tells how the search ended (resolution, stalled, runs, widened or still_widening).

The metastable window is reported as an upper bound: the width of the last bracket, or, where some cycles never resolved before the logic samples (0.45 of a period later), the span between the resolved errors on either side of them. A cycle counts as resolved once set_b and rst_b in the sense amplifier are 30 % of the supply apart. Half the supply would be wrong here, because a late decision leaves rst_b near 0.78 V at typical, which the latch still reads as low.

## Phases

The divider runs from a 2.935 GHz differential sine through 100 ohm a side (1.0 V differential peak, as the DCO gives it), with the bias cell, both CML buffers on their 200 fF lane loads, the four converters, mmd_tspc and phase_select. The modulus is held at 14 and the pointer steps 0, 1, 2, 3, one count at a time, with each change 3 ns after the expected feedback edge. The first feedback edge after the reset serves pointer 0, and the run stops 0.1 ns after the last expected edge. The fit gives the spacing of the four CMOS phases, the delay from each phase to fb, and from both the error of each pointer's feedback edge against an even grid of half periods (mean removed), which is what the model adds to an edge taken from that phase.

To take the worst of the mismatch samples, the model bench runs `fit_phases` once per seed, each in a process of its own, on `mismatch_corner`, which copies the corner's header with `MC_MM_SWITCH=1` and the seed as `.option seed`, and `worst_phases` returns the sample whose feedback edge lies furthest from the grid (largest `worst_error_s`). A sample costs one phases run of 43 ns, and the model bench runs three (seeds 1, 2 and 3).

## Noise estimates

ngspice's devices are silent in a transient, so every noise figure below is an estimate built from small-signal noise and simulated sensitivities.

The DCO's phase noise follows the impulse sensitivity function. One transient of the oscillator (without div2, to save time) gives 20 charge kicks of 80 fC (2.5 % of q_max), each in a different part of the cycle and five cycles after the last. A least-squares fit of every rising zero crossing, outside two cycles after each kick, gives the period and the phase step of each kick, and so Gamma at 20 phases. q_max is the differential peak times the tank capacitance 1 / (omega^2 L), with L = 1 nH. The device noise comes from .noise with the tank held by sources at 8 points of a steady cycle, reading the differential current into the holding sources. The coil's loss is added as 4kT/Rp, with Rp = (omega L)^2 / R_series. White noise is read at the carrier, flicker as the excess at 10 kHz over the level at 10 MHz. The two parts combine as

    S_f,white = mean(Gamma^2 S_white) / (4 pi^2 q_max^2)        S_f,flicker(f) = mean(Gamma sqrt(K))^2 / (4 pi^2 q_max^2 f)

with L(f) = S_f / (2 f^2). The flicker term treats the noise across the cycle as one modulated source, and its Gamma_dc comes from the small mean of a noisy ISF, so it is the least certain number here.

Tail and bias noise reach the tank as frequency noise through the pushing. With the tank held balanced, .noise gives the core's supply current noise (through a current-controlled source on its ammeter) and the noise at vbp. The current noise times df/dI is the frequency noise, tail filter included.

The reference buffer, DTC and detector are each held at their switching point for .noise. The reference buffer's first stage is self-biased there, so the noise of its own transistors at its output is integrated over the sweep and divided by that stage's steepest slope in a transient. The detector is held there by a slow servo (a behavioural source behind a 1 MF capacitor, which only sets the operating point), and its noise is referred to the input, integrated up to the input edge's bandwidth (0.35 over its 10 to 90 % rise) and divided by the input slope. The DTC is held by the same kind of servo on a supply and ground of its own. Each of its stages is read from its own transistors at its own node, integrated from 1 / (2 pi^2 T) with T the node's rail-to-rail time, and divided by that node's slope in the edge run. A second DTC, with its ramp node held where the restoring stage switches, gives the driver's current noise, which is summed over the ramp and divided by the driver's current. The checks behind this are in Timing noise: the DTC and the detector at the slow corner. Each block's jitter is white at the reference rate (S = 2 sigma^2 T_ref) plus a flicker term.

## Jitter sequences

`model/jitter.py` draws every noise source as a sequence with a fixed seed, coloured in the frequency domain to its one-sided spectrum, and integrates jitter from a periodogram (Hann window, linear trend removed) between 10 kHz and 50 MHz. The reference source is a flicker phase term through -140 dBc/Hz at 10 kHz on a -155 dBc/Hz floor (the slope between the two points is not given, so 10 dB a decade is assumed). `frequency_to_phase_sequence` turns a DCO or tail frequency-noise spectrum into the oscillator's time error, and `jitter_breakdown_ps` gives each source's part and their root sum of squares. A run of 2^17 reference cycles resolves 763 Hz, well under 10 kHz.

| Source | Sequence |
|---|---|
| reference source | `reference_sequence(count, seed=...)` |
| DCO core | `frequency_to_phase_sequence(dco_noise.frequency_noise, f_dco, ...)` |
| tail and bias | `frequency_to_phase_sequence(tail_noise.frequency_noise, f_dco, ...)` |
| reference buffer, DTC, detector | `shaped_noise(timing.time_noise, ...)` |

## Results at tt_27C_1v80

The figures below come from one run of `model.fits.fit_all` at tt_27C_1v80 on the schematics with estimated wire loads, in the environment that `signoff sim` gives a command bench (its header and cell netlist for that corner). Figures from the fits are schematic. Every noise figure is an estimate from .noise and simulated sensitivities, and is marked so.

| Figure | Value | Kind |
|---|---|---|
| coarse code, f_center at word 256 | 26, 2.93946 GHz | schematic |
| k1, k2, coarse step | -83.59 kHz/LSB, 3.18 Hz/LSB^2, -10.98 MHz | schematic |
| oscillator amplitude (differential peak), tail current | 1.07 V, 5.18 mA | schematic |
| df/dI of the tail | -9.14 MHz/mA | schematic |
| df/dV of vdda (core, bias, bank pull-ups) | -7.18 MHz/V | schematic |
| df/dV of the bank code drivers' supply | -14.9 MHz/V | schematic |
| tail filter corner, time constant | 103 kHz, 1.54 us | schematic |
| DTC delay at code 0, LSB (endpoint), range | 448.7 ps, 0.3899 ps, 398.9 ps | schematic |
| DTC grid residual against the bit-weight sum at 192, 384, 576, 768, 960, 1023 | -0.46, -1.34, -1.15, -3.48, -7.35, -8.95 ps | schematic |
| detector offset | -12.76 ps | schematic |
| metastable window, upper bound | 0.93 ps (no cycle unresolved) | schematic |
| phase errors of pointers 0 to 3 against an even grid | -0.09, +0.49, -0.67, +0.27 ps | schematic |
| delay from phase to fb, pointers 0 to 3 | 150.6, 151.1, 150.2, 151.1 ps | schematic |
| ISF: Gamma_rms, Gamma_dc, q_max | 0.766, -0.022, 3.20 pC | estimate |
| DCO core white FM, flicker FM | 0.443 Hz^2/Hz, 2.35e5 Hz^2 / f | estimate |
| DCO core phase noise at 100 kHz, 1 MHz | -98.5, -124.7 dBc/Hz | estimate |
| coil's share of the white term | 30 % | estimate |
| tail current noise at 10 kHz, 1 MHz | 6.8 nA/rtHz, 0.146 nA/rtHz | estimate |
| bias output noise at 10 kHz | 0.53 uV/rtHz | estimate |
| tail and bias as phase noise at 100 kHz, 1 MHz | -77.9, -120.5 dBc/Hz | estimate |
| jitter of one edge: reference buffer, DTC, detector | 0.197, 0.151, 0.103 ps rms | estimate |

A few readings stand out. The detector's offset of -12.8 ps is the whole path's: the DTC's output skew between out_p and out_n, the reference buffer's delay against the DTC's, and the detector itself, so it is not comparable with the bbpd bench's own figure. The residual of the DTC curve against its bit weights reaches 9 ps at full scale, so the grid is what makes the curve usable. The tail noise sits 20 dB above the core's at 100 kHz, and the loop, at about 1 MHz, has to take it out. Gamma_dc is a small mean of a noisy function: two runs with 64 and 80 points a cycle gave flicker corners of 531 kHz and 281 kHz, so the flicker FM term is good to a factor of about two.

The CPU time of these fits, and how we cut it, is in the last section.

## Other corners

The same fits ran once at the slow and the fast corner, with the same decks and the same environment. At the slow corner the DTC curve came from a first run that then stopped at the detector's skew cycle (the DTC takes over a nanosecond there, beyond the 1 ns that cycle allowed at the time), and the other fits from a second run.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Kind |
|---|---|---|---|---|
| coarse code, f_center | 26, 2.93946 GHz | 13, 2.93908 GHz | 43, 2.93446 GHz | schematic |
| k1 | -83.59 kHz/LSB | -85.22 kHz/LSB | -83.70 kHz/LSB | schematic |
| amplitude, tail current | 1.07 V, 5.18 mA | 0.85 V, 4.02 mA | 1.19 V, 5.65 mA | schematic |
| df/dI | -9.14 MHz/mA | -6.37 MHz/mA | -11.27 MHz/mA | schematic |
| df/dV of vdda, of the drivers | -7.18, -14.9 MHz/V | -9.44, -13.9 MHz/V | +10.4, -12.8 MHz/V | schematic |
| tail filter corner | 103 kHz | 88 kHz | 134 kHz | schematic |
| DTC LSB, range | 0.3899 ps, 398.9 ps | 0.6301 ps, 644.6 ps | 0.2083 ps, 213.1 ps | schematic |
| DTC residual at full scale | -8.95 ps | -11.47 ps | -4.46 ps | schematic |
| detector offset, window bound | -12.76 ps, 0.93 ps | -19.47 ps, 0.53 ps | -12.66 ps, 0.58 ps | schematic |
| worst phase error | 0.67 ps | 0.23 ps | 0.73 ps | schematic |
| Gamma_rms, Gamma_dc | 0.766, -0.022 | 0.933, -0.062 | 0.800, 0.053 | estimate |
| DCO core at 1 MHz, flicker corner | -124.7 dBc/Hz, 531 kHz | -122.8 dBc/Hz, 1.5 kHz | -113.9 dBc/Hz, 22 MHz | estimate |
| tail and bias at 100 kHz | -77.9 dBc/Hz | -89.8 dBc/Hz | -69.2 dBc/Hz | estimate |
| edge jitter: reference buffer, DTC, detector | 0.197, 0.151, 0.103 ps | 0.308, 0.276, 2.93 ps | 0.135, 0.047, 0.038 ps | estimate |
| CPU seconds, all fits | 490 | 458 and 113 | 560 | |

Two noise figures are not to be trusted yet. The detector's jitter at ss is 30 times its typical figure, because its input-referred noise at the balanced operating point is 50 times higher there (1.3 uV/rtHz at 100 MHz against 26 nV/rtHz). That says more about the gain of a clocked sense amplifier held still by .noise than about its noise, and a seeded transient noise run should check it before the jitter row leans on it. The DCO's flicker corner moves from 1.5 kHz to 22 MHz over the corners, because it rests on Gamma_dc, a small mean of a noisy function, times the flicker excess at 10 kHz. The white FM term and the tail term are the firmer ones.

## CPU time

The model bench must fit in 10 CPU minutes a corner, fits included. The first fitted bench took 772 s at tt_27C_1v80, 637 s of it in the fits, so we cut the fits' runs where a figure could be kept. Every change was checked against the slower run at tt_27C_1v80 (the `fit_all` run in the results above, and seed 3 of the phase samples from the first fitted model bench run), one fit at a time in the model bench's environment.

| Fit | Change | Figure | Slower run | Faster run | Tolerance |
|---|---|---|---|---|---|
| DCO curve | three words a code in one run (loop bench's search), KLU, start on code 27 and first jump with the nominal step | coarse code, f_center, k1, k2 | 26, 2.93946 GHz, -83.590 kHz/LSB, 3.183 Hz/LSB^2 | the same | same code, 1 kHz |
| | | k_coarse | -10.979 MHz | -10.979 MHz | 1 % |
| DTC curve | KLU, step limit 20 ps (was 8 ps) | delay at code 0, range | 448.7, 398.9 ps | 448.71, 398.81 ps | 0.2 ps on any delay |
| | | residual at 192, 384, 576, 768, 960, 1023 | -0.46, -1.34, -1.15, -3.48, -7.35, -8.95 ps | -0.47, -1.42, -1.12, -3.45, -7.36, -9.14 ps | |
| detector | KLU | offset, window bound | -12.76, 0.93 ps | -12.763, 0.921 ps | 0.1 ps |
| phases, seed 3 | KLU | pointer errors | 1.52, -1.48, -5.41, 5.37 ps | 1.522, -1.482, -5.411, 5.371 ps | 0.05 ps |
| ISF | KLU | Gamma_rms, Gamma_dc, q_max | 0.766, -0.022, 3.20 pC | 0.766, -0.022, 3.20 pC | 2 % on Gamma_rms |

KLU comes in through `benchlib.deck_head`, which now sets it for every deck unless told not to. Three fits keep Sparse 1.3. The .noise runs (DCO device noise, tail noise, timing noise) must, because ngspice has no noise analysis with KLU and stops with an error. The pushing fit runs no faster with KLU, and its push of the drivers' supply moved from -14.91 to -14.36 MHz/V (a shift of only 16 kHz over the 30 mV step), so it stays on Sparse and keeps its figures.

Two more cuts were tried and dropped. The phases run at 20 points a cycle moved the pointer errors by up to 0.27 ps and saved 5 s of 40. The detector at a 20 ps step limit moved the offset by 0.006 ps but saved only 3 s, because its tight tolerances set the step at the edges anyway. The three phase samples stay, because nothing else gives a worst case over mismatch, and each now costs about 40 s.

Note that CPU seconds on the shared machine move with its load. The same DCO search took 35 s in a single-fit run and 50 s inside the bench, and the detector 92 s and 130 s, so a saving is only judged between runs made close together.

The table gives each fit's CPU seconds at tt_27C_1v80 in three runs: the slower run, runs after the cuts on a lightly loaded machine (single-fit runs, and the ISF from the earlier bench run named below), and the model bench run after the cuts (`signoff sim signoff/plumb_edge.toml model --corner tt_27C_1v80`), made while the machine was busy.

| Fit | Slower run | Lightly loaded | Model bench run |
|---|---|---|---|
| DCO curve | 92.8 | 35.0 | 50.5 |
| pushing | 35.9 | 24.6 | 25.6 |
| DTC curve | 98.2 | 54.5 | 71.0 |
| detector | 128.4 | 92.1 | 130.4 |
| phases, one sample | 79.2 | 40.1 | 65, the mean of three |
| ISF | 37.2 | 23.0 | 39.8 |
| DCO device noise, tail noise, timing noise | 18.2 | | 18.6 |
| all fits in the model bench, three phase samples | 637 | | 531 |

An earlier bench run after the same cuts, in which the noise fits still stopped on KLU, spent 351 s in the fits with the machine less loaded. The fits therefore sit between about 370 and 530 CPU seconds a corner, and the detector and the three phase samples are now the larger part.

At ss_125C_1v71 the model bench after the cuts spent 383 CPU seconds in the fits (DCO curve 53.7, pushing 19.4, DTC curve 57.8, detector 95.8, ISF 23.8) against 698 before. The fitted figures stayed where the slower runs put them: coarse code 13 at 2.93908 GHz and -85.22 kHz/LSB, a DTC LSB of 0.6301 ps over 644.6 ps with -11.36 ps residual at full scale (-11.47 before), a detector offset of -19.46 ps (-19.47 before) with a 0.54 ps window bound, and Gamma_rms 0.933.


### Second round

The budget for the whole CI run fell to 200 CPU minutes, and a fault on a model row reruns this bench at every corner, so the bench was asked for about 6 CPU minutes a corner. We made a baseline run first and then the run with the cuts, both through `signoff sim signoff/plumb_edge.toml model --corner tt_27C_1v80 -j 1` on the same busy machine (five parts sharing eight cores). Each change was also checked on its own against the baseline's decks and waveforms.

| Fit | Change | Check | Baseline | After | Tolerance |
|---|---|---|---|---|---|
| phases | three counts in place of four, pointer 0 from the first feedback edge, stop 1 ns after the last expected edge (43.0 ns in place of 54.6 ns) | the baseline's three waveforms cut at the new stop: pointer errors | seed 3: -1.313, -1.323, -2.841, 5.476 ps | -1.300, -1.320, -2.832, 5.452 ps | 0.1 ps |
| | | pointer 0's delay, first edge against the fifth | | within 0.024 ps in all three samples | 0.1 ps |
| | | seed 3 at ss_125C_1v71 and ff_n40C_1v89, one four-count run each: pointer errors | 0.063, -4.265, -4.981, 9.183 ps and -1.687, 0.048, -2.101, 3.739 ps | 0.000, -4.238, -4.961, 9.199 ps and -1.740, 0.079, -2.083, 3.744 ps | 0.1 ps |
| detector | `trtol=3` in place of 1 | the baseline's last fine deck rerun: measured errors | | moved by 0.04 to 0.18 ps, same decisions | 0.2 ps |
| | | whole fit in the bench: offset, window bound | -12.763, 0.921 ps | -12.690, 0.913 ps | 0.1 ps |

The fine deck alone took 42.9 CPU seconds at `trtol=1` and 33.0 s at `trtol=3`. At the slow corner the first pointer 0 edge came 0.09 ps early against the fifth, and 0.05 ps at the fast corner, so we hold the phase change to 0.1 ps, a quarter of a DTC code at typical. The fast corner's detector fit gave -12.420 ps and a 0.593 ps bound at `trtol=3`, against -12.427 and 0.570 ps at `trtol=1`.

Three more changes were tried and dropped. The DTC curve at `trtol=3` ran in 63 s, but its delays moved by up to 0.36 ps against the 0.2 ps tolerance. The detector at `reltol=1e-3` ran 35 % faster, but moved measured errors by up to 0.36 ps. Building the logic with `-O0` saved 6.5 of 30 CPU seconds of compile, but the model then ran at 240 us a reference cycle against 171 us, which costs far more over the bench's 900,000 cycles.

| Part | Baseline (CPU s) | After (CPU s) |
|---|---|---|
| DCO curve | 49.8 | 58.0 |
| pushing | 31.2 | 34.6 |
| DTC curve | 95.0 | 79.9 |
| detector | 134.2 | 86.4 |
| phases, three samples | 221.3 | 159.1 |
| ISF | 46.6 | 41.1 |
| DCO, tail and timing noise | 20.9 | 20.3 |
| all fits (fit_cpu_s) | 599.1 | 479.4 |
| model part, Verilator build included (about 25 s) | 158.0 | 148.1 |
| whole bench (cpu_s) | 757.1 | 627.5 |

The DCO, pushing, DTC and ISF fits did not change, and their spread (up to 17 %) is that of the machine's load. Earlier runs spent 351 to 531 s in the fits as the load varied (see above), so the figures in this table are high for a CI machine with idle cores.

After the cuts the bench took 661 CPU seconds at ss_125C_1v71 (510 in the fits, 156 of them in the phase samples) and 674 at ff_n40C_1v89 (521 and 179), on the same busy machine. The rows stayed where the second release's sign-off run put them: frac_spur_dbc -44.7 and -44.7 dBc (-44.9 and -43.9 before), jitter_ps 0.97 and 1.56 ps as estimates (0.96 and 1.57), lms_cycles 12305 and 3729 (12292 and 3723) at ss and ff.

The bench now needs about 10.5 to 11 CPU minutes a corner here, not 6. The rest sits in runs that show something the model needs: three phase samples (the worst-of-samples spacing), a detector search that reaches a 0.9 ps window bound, the DTC curve's 19 codes, and the model part's 900,000 reference cycles at about 150 us each, most of it cocotb's scheduling of five edges a cycle. Reaching 6 minutes would take one phase sample in place of three, a coarser detector window, or a faster edge loop in the model, and the first two weaken what the bench shows.

### Fits side by side

The fits share nothing but the corner, apart from the DCO's coarse code, which the pushing, ISF, noise and drift fits take from the curve. The model bench therefore runs them as three chains in processes of their own: the DCO's curve with everything that needs its code, the detector, and the phase samples with the DTC curve and the timing noise. Each chain prints its notes once all three have ended, in a fixed order, and the fitted parameters are the same as in sequence, because every deck and its tolerances are unchanged. At ss_125C_1v71 the three chains took 4.5 minutes of wall time, where one after another the same fits took 12 to 13 minutes (718 CPU seconds), and every fit's note came out the same line for line, apart from its CPU seconds. At tt_27C_1v80 and ff_n40C_1v89, run together on a machine with other work, they took 6.2 and 6.7 minutes. The CPU time does not change. The wall time matters because a fault on the jitter row reruns the whole bench at every corner after all other runs have ended.
