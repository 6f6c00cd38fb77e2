# Results in detail

The README gives each row's figure with its run. This page tells how those figures were made and what stands behind the rows that are not met yet, as of the runs it names; `signoff/pending` holds the current list of every open item.

## How the figures were made

The README's figures come from the clean-clone run of .ci/run at 3dc3bda, the first with every bench in one process, the bring-up cases in the model bench and the shorter block fits. Against the runs before it, the DCO, DTC, divider, reference spur, power, good-cycle and flow figures came out the same to their printed digits, and model_agreement moved from 15.06, 61.27 and 15.90 % to 14.95, 61.28 and 15.89 % with the shorter detector fit. The model bench's rows moved, because its detector fit now lands its points elsewhere and reads another window bound within its 0.1 ps tolerance, which changes which decisions fall random and so the loop's path: the worst spur went from -48.2, -47.9 and -44.1 dBc to -47.9, -43.8 and -44.1 dBc at tt, ss and ff, the ss figure on 60 - 2^-7 at e f_ref / 8 (Shorter block fits, Rows of the model bench). The settling run at typical locked one window earlier than before (5.13 against 7.69 us), as the flag there is marginal (settle_flag_margin). The paragraphs below are from the runs they name.

## Jitter by source

The jitter estimate breaks down by source as follows (model bench, clean-clone run of 3dc3bda, extracted DTC, estimate, in ps). The output's excess phase is read at the ideal reference instants, so reference noise passes in band and is rejected out of band, as at the output, and each source's part is the total less the run without that source, in power, every run 2^17 cycles with the same seeds for the sources left in (doc/notes/model.md, Jitter). The parts don't add up exactly, because the bang-bang detector's gain depends on the total noise, and a part under the two runs' own scatter (0.06, 0.14 and 0.31 ps at tt, ss and ff, from runs differing in a seed) reads as noise, or as 0 where the run without it read higher (jitter_parts). At ss_125C_1v71 the DTC's own figure now comes from a fit that reads each stage at its own node and matches seeded transients (0.44 against 0.41 ps an edge), but the detector's still rests on a held point that the transients do not bear out (3.49 against about 0.4 ps), so the DTC and detector part there stays high (jitter_detector_ss, doc/notes/dtc-detector-noise-slow-corner.md). The same change took the DTC's figure at typical from 1.20 to 0.24 ps an edge, and the estimate there from 0.50 to 0.27 ps. The model's detector fit resolves the detector's metastable window to 0.2 ps (doc/notes/model-detector-window.md).

| Source | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| DCO core | 0.03 | 0.07 | 0.80 |
| tail and bias | 0.12 | 0.12 | 1.32 |
| reference source and buffer | 0.14 | 0.13 | 0.44 |
| DTC and detector | 0.10 | 0.78 | 0.00 |
| root-sum-square of the parts | 0.21 | 0.80 | 1.60 |
| total | 0.26 | 0.82 | 1.34 |
| noiseless run (limit cycle, DTC, modulator), not a part | 0.17 | 0.21 | 0.13 |
| total on the sweep's worst-spur channel, model_review bench | 0.42 (57 + 2^-7) | 0.85 (60 - 2^-7) | 1.43 (58.5 + 2^-12) |

## Settling and the ten-cycle run

The settling run reaches lock in 5.13 us at typical, with 0.74 ps rms at the detector over the last 256 cycles, in 10.25 us at ss_125C_1v71 with 0.81 ps and in 5.13 us at ff_n40C_1v89 with 1.06 ps, all on the extracted DTC (clean-clone run of 3dc3bda; the run of b5336f1 locked at typical one window later, at 7.69 us, settle_flag_margin). Before the DTC's driver pfet and gate stage grew, the same run on the extraction locked at typical one window earlier, at 5.13 us (doc/notes/package-substrate.md). The divider fit inside the run can try three largest steps in turn, because the old package's ground stopped the integration at some of them; with the paddle ground every run so far used the first (doc/notes/settle-divider-fit-step.md). The runs with the DTC gain forced to half and to zero at typical never set the flag (doc/notes/settle-forced-gain.md). The logic bench locks 42.4 to 47.5 us after a channel write with the gain held (model, typical parameters), which the bring-up row will take from the C code in the fourth release.

The ten-cycle run starts on 2N = 58.7 with the codes preset, five warm-up cycles with the loop filter frozen and a 30 ps phase error at the detector, and then runs ten reference cycles in the high gear. Every block is transistors, and the logic runs in Icarus through d_cosim. The model is then started the same way, from the deck's codes, start error and DCO frequency, on the DCO, DTC, detector and phase fits that the bench makes as the model bench makes them, and step_error_pct is the largest gap between the two accumulated responses over the transistors' total change. The settling run keeps the DTC, the detector, the reference buffer and the logic (LMS on) as they are, and replaces the DCO and the dividers with an event-driven model fitted to transistor simulations that the run makes at its own corner. The logic bench runs the product's digital top, registers and sequencer included, around the model with typical parameters, under Icarus and Verilator.

## Fractional spurs and the lock flag

The model's spur sweep holds 2N within 2^-7 and 2^-12 of every integer and half from 57 to 60, on each side that the register block accepts, with 57.6 and 58.6667 besides, as one chain from the converged gain, and its tone search starts six bins up (doc/notes/model.md). Once the search read the pointer's slow patterns, ss_125C_1v71 read -34.5 dBc on 60 - 2^-7 at e f_ref / 8, because the phase offsets overshot every handover of the pointer there and swung from one turn of it to the next. Their step is now a quarter of what it was, and the sweep read -48.2, -47.9 and -44.1 dBc at tt, ss and ff in the clean-clone run of 543b4f8 and -47.9, -43.8 and -44.1 dBc in that of 3dc3bda, where the ss figure is 60 - 2^-7 at e f_ref / 8 again (doc/notes/lms-offset-handover-overshoot.md, frac_spur_path). The same sweep showed the lock flag dropping near the halves while the gain was right, from the DTC's INL between the two residues that such a channel takes in turn, so the flag now needs the correlation to set but is cleared only by a lost balance or the fine word at an end, and corr_ok reports the correlation in STATUS (doc/notes/lock-detect-near-half.md). With the fitted noise sequences in, the sweep's short-window channels read -46.6, -40.7 and -34.4 dBc at tt, ss and ff (frac_spur_noisy_dbc, model_review bench on 3dc3bda, estimate, no row), where the largest bin is partly the noise's own peak (frac_spur_noisy).

## Drift at a held band

The fine bank can't hold the die's drift at a held coarse code: the model bench measures +22.2 and -15.4 MHz at typical as the die goes to -40 and 125 C, against a fine range of 42.8 MHz, and the model loses lock both ways (fine_drift, doc/notes/dco-fine-drift.md), so the logic needs band tracking.

## Ten-cycle run and the model's agreement

The ten-cycle run has ten good cycles at every corner on the extracted DTC (clean-clone run of d004c47), with each cycle's error taken from the detector's flip in a fit that loads clk_ref as the analog top does (Detector fit: clk_ref without the analog top's wire), and its model now runs on the block fits that the loop bench makes as the model bench makes them, with only the start state and the deck's DCO period from the deck. It agrees within 14.94 and 17.25 % at tt and ff but misses at ss_125C_1v71 with 66.32 % (clean-clone run of d004c47) (42.51 % with the DTC as a line and the deck's divider timing), because there the deck's DTC delay depends on the pointer that launched the feedback edge, by up to 10.2 ps, and the phase fit's pointer spacings, from a divide-by-2 driven by two sines, differ from the deck's by up to 5.6 ps. With both taken from the deck the model follows the transistors within 3.55 % (model_agreement, doc/notes/loop-model-on-fits.md).

## The model's DTC curve

The model's DTC curve is measured over the codes the loop uses, and the main configuration's dtc bench runs the same fit beside its deck and fails when the curve lies more than 0.2 ps off the bench's random-order sweep at any code in use, once their constant offset is out: it reads 0.068, 0.091 and 0.138 ps at tt, ss and ff (dtc bench, clean-clone run, extracted DTC, doc/notes/model-fits.md). Every code it compares is also one that the fit measures, so it checks the fit's deck against the bench's, not the lines that join the fit's codes, which rest on two dense runs (dtc_fit_between).

## The drawn DTC

The drawn DTC (doc/plots/dtc_layout.png, doc/notes/dtc-layout.md) is 131.8 by 318.8 um, has no DRC errors in the kit's KLayout deck or Magic's rules, nor in the implant enclosure of diff and tap (nsd.5a and psd.5a) that those decks leave out (`make layout-check`, clean-clone run of bc20fbb), and matches its schematic, and on its extraction gives a range of 442.2, 791.7 and 243.6 ps and 10 bits at tt, ss and ff (dtc bench in signoff/dtc.toml). The main configuration's dtc bench counted 8 bits at ff until its charge tolerance was tightened, because its own integration error was a fifth of an LSB there. It now counts 9, with bit 0 25.6 % heavy against the 25 % allowed, a step that depends on the LSB row's ks tracks (dtc_lsb_ks_tracks, doc/notes/dtc-code-zero-step.md). Its wiring costs range: at ff_n40C_1v89 the extraction gives 243 ps where the bare schematic gives 315 ps, because each off unit's floating bottom plate carries about 2 fF to the quiet nets. In a fixed-seed random code order its INL is 0.62, 0.58 and 1.27 ps, and no code lands more than 0.18 ps from its place in the ordered sweep, since the DTC's decap damping and driver were changed (doc/notes/dtc-code-order.md). The layout fault (bit 8's rows joined by an extra trunk between the x straps) raises the INL past its row and is caught. The converters' mismatch (1.80 ps sigma at typical, 4.98 at ss) is covered by a pedestal of 53 DTC codes, which the logic now resets to, and the drawn DTC's range at ff_n40C_1v89 (243 ps on its extraction) holds the pedestal, the 174 ps window and the offsets' 3 sigma with 15 % to spare. Every bench that holds the DTC now simulates its extraction, after four mends that the first runs on it called for (doc/notes/dtc-extracted.md).

## Crossings

At the crossings (Blocks at the crossings of the specification's ranges) every block works on the bias cell, and the divider chain counts at all four crossings and at the twelve points of the three process corners at -40 and 125 C and 1.71 and 1.89 V (dtc_fb bench, signoff sim on the circuits of 0e1876c, DTC extracted). It stopped at ss, -40 C, 1.71 V while the beta multiplier set vbn, and the divide-by-2's latch stopped at ff, 125 C; vbn now has a resistor-fed leg of its own and the latch's hold pair a third finger (Divider chain on the bias cell at the crossings). The modulus counter's clock buffer was mended before (Modulus counter at ss, -40 C). The dtc bench's check of the model's DTC curve misses at ss, -40 C, 1.71 V, 0.449 ps against 0.2 (crossing_dtc_fit_cold).

## Logic timing

The logic goes through the stock OpenROAD flow for sky130hd by one script, at the kit's slow and fast Liberty corners with a 5 % derate and fb timed at its shortest count and its real high time. It routes with no violation and meets hold, but misses setup by 13.66 ns at the slow corner and 1.72 ns at the fast, because the reference-domain arithmetic, the DTC code and the words between fb and the reference take longer than their periods even in the synthesised netlist, so the logic must be pipelined further (flow_setup, doc/flow.md).

## Bring-up

The bring-up code in C locks the loop within 53.12 us of its channel write at every corner, band search included and G held, on ordinary channels, on channels midway between band centres and with the first feedback edge stepped over the reference period (then the bringup bench, now the model bench, model on its block fits). The same bench showed that the lock flag sets with the DCO held 100 MHz above its highest band, because nothing checks the frequency once the searches end (false_lock_off_channel, doc/notes/bringup-false-lock.md).

## CI time

The CPU and wall time of the landing check, with each bench's share against the plan's budget, are in doc/notes/ci-cpu.md, and .ci/run prints both at the end of every run.
