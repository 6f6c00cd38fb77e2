# DCO block fits: CPU time

The model bench fits the DCO in six steps at each corner: the tuning curve, pushing, the impulse sensitivity (ISF), the core's noise, the tail noise and the drift over temperature and supply. Together they took 83 to 99 CPU s a corner. They now take 39 to 48 s, and every fitted figure stays within a fifth of the move it is allowed. The decks simulate the same circuit with the same time steps as before. What changed is how many transistors stand in for the code drivers, how many runs the tuning search makes, and how often ngspice is started.

## Shared code drivers

Every oscillator deck drives each of the 44 bank code lines through its own kit buffer, and these static drivers held about 260 of the 420 transistors in the pushing, drift, ISF and noise decks. The 31 thermometer units of the fine bank are identical, and so are its three dither units. Lines of one kind at one level therefore carry identical waveforms, and we tie them to one node driven by one buffer of as many copies. For word 256 that leaves one driver of 16 buffers for the lines that are on and one of 15 for the lines that are off. Noise adds up the same way, because the merged driver's noise current and the merged line's admittance both scale with the count.

The copies are made by putting `m=16` on every transistor of a copy of the kit's buf_2 (`sky130_fd_sc_hd__buf_2_x16` in the deck). An `m=16` on the subcircuit line itself is not enough, because ngspice-45 does not always carry it down to the kit's transistors. In one test deck a buf_2 given `m=16` drove a 100 ohm load like a single buffer (0.27 mA against 4.0 mA for 16 separate buffers), and in another it was multiplied correctly. Used in the pushing deck it moved the tank by 170 kHz and the flicker FM by a third.

Lines are merged only where the netlist shows the units alike, device for device, after the unit's name is taken out (`dco_tune.identical_units`). A bank from extraction names its devices freely and so keeps one driver a line. The coarse and binary fine lines always keep their own drivers, because their units differ in size.

The tuning deck (benches/dco_tune.sp) drives the `dco` cell, whose own 44 buffers stay as drawn. There the level inverters in front of the cell are grouped the same way, by the levels that each line takes over every word of the run. For words 64, 256 and 448 that gives four thermometer groups (t0 to t3, t4 to t15, t16 to t27 and t28 to t30).

## Tuning search

The search used to run all three fine words (64, 256 and 448) at every coarse code it visited. Only the code it ends on needs the quadratic, and every jump and every coarse step uses the mid word alone. Each code is now run at word 256 first, and only the last code gets words 64 and 448. The fit's f_center is the word 256 point itself, because a quadratic through three points passes through all three, so the search takes the same path and gives the same k_coarse. At ss_125C_1v71 it visits codes 27, 12 and 13 and makes five runs where it made nine.

The whole search also runs in one ngspice process. `TuneSession` loads the deck once in pipe mode (`ngspice -p`) and sets the code and word of each run by `alter` on the level sources, which needs no `reset`. Starting ngspice cost about 1 CPU s and each reset about 0.4 s. The tuning deck now also uses KLU (which moved a tank frequency by 0.003 Hz) with a `.save` of the two tank nodes, and it copies in only the kit cells it uses instead of the 88,000-line library. `simulate`, which the tuning script calls, builds the same deck and runs its words as one batch.

## Tolerances

Each figure may move by as much as its use in the model allows.

- The coarse code must stay the same, because another band would change the lock transient itself.
- f_center may move by 5 kHz, which is 0.06 of a fine step (about 84 kHz). The loop's fine word absorbs such an offset, and lock time depends on the band search, which it does not change.
- k1 and k_coarse may move by 1 %. k1 sets the loop gain and the drift row's room in MHz, and k_coarse sets the band search's jumps and the half band that the drift runs start from.
- k2 may move by 5 %. It bows the curve by 0.1 to 0.3 MHz at the ends of the fine range, so 5 % is at most 15 kHz there.
- The pushing and noise figures may move by a few percent (2 % where the figure enters the jitter estimate directly, 5 % for figures that only scale a part of it, 0.2 dB for phase noise). The df/dV figures are printed and not used by the model, and a change of solver alone once moved the drivers' push by 4 %.
- The tail corner may move by 2 %, since it gives the tail's start-up time constant.
- The drift's up and down may move by 1 %, since the drift row compares them with the fine range, and the state they occur in must stay the same.

The figures below stay well inside these limits. The largest moves are f_center by 952 Hz and k2 by 0.6 % at ff_n40C_1v89, the flicker FM by 0.35 % at tt_27C_1v80, and the drift by 195 Hz. The 20 ISF samples moved by at most 0.0005, and the tail noise spectra by at most 0.01 %.

## Runs

The "before" figures come from `signoff sim signoff/plumb_edge.toml model --corner C --out DIR -j 1` (the saved fits of that run), made on the code before these changes at tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89. The CPU figures come from the six fit functions called in one Python process on the header and netlist of that run, in the order of the model bench's DCO chain and with signoff's spiceinit, first on the old code and right after on the new. The "after" figures come from the second of these runs. The old code reproduced every figure of the signoff run to within one part in a million. All figures are from the model's block fits on the schematic netlists of the DCO cells. The machine ran other simulations at the same time (load average 6 to 8 on 8 cores), so the CPU seconds hold only as a comparison between neighbouring runs. In the signoff runs the same six fits took 85, 107 and 107 s.

| Corner | CPU before (s) | CPU after (s) |
|---|---|---|
| tt_27C_1v80 | 83.0 | 39.2 |
| ss_125C_1v71 | 87.1 | 40.7 |
| ff_n40C_1v89 | 98.8 | 47.8 |

### Tuning curve (fit_dco_curve)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| coarse | 26 | 26 | 13 | 13 | 43 | 43 | the same code |
| f_center (Hz) | 2,939,383,572 | 2,939,383,613 | 2,938,995,659 | 2,938,995,658 | 2,934,494,527 | 2,934,495,480 | 5 kHz |
| fine_center | 256 | 256 | 256 | 256 | 256 | 256 | none |
| k1 (Hz/LSB) | -83587.72 | -83587.69 | -85476.34 | -85476.34 | -83787.25 | -83787.13 | 1 % |
| k2 (Hz/LSB²) | 3.5071 | 3.5065 | 1.4783 | 1.4783 | 4.4556 | 4.4304 | 5 % |
| k_coarse (Hz) | -10,965,184 | -10,965,214 | -12,805,100 | -12,805,107 | -9,330,855 | -9,329,910 | 1 % |
| CPU (s) | 26.4 | 9.7 | 36.4 | 13.5 | 40.5 | 14.3 |  |

### Pushing (fit_pushing)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| frequency (Hz) | 2,940,821,336 | 2,940,821,321 | 2,938,962,608 | 2,938,962,608 | 2,936,942,658 | 2,936,942,860 | 5 kHz |
| amplitude (V) | 1.0727 | 1.0727 | 0.852 | 0.852 | 1.1894 | 1.1894 | 1 % |
| tail current (mA) | 5.17575 | 5.17575 | 4.01986 | 4.01986 | 5.64864 | 5.64862 | 1 % |
| df/dI (MHz/mA) | -9.12767 | -9.12761 | -6.27576 | -6.27589 | -11.28234 | -11.28238 | 2 % |
| df/dV vdda (MHz/V) | -6.89961 | -6.89913 | -9.24602 | -9.24602 | 10.62998 | 10.62309 | 5 % |
| df/dV drivers (MHz/V) | -14.90873 | -14.90841 | -13.79450 | -13.79476 | -12.81247 | -12.81890 | 5 % |
| tail corner (kHz) | 103.255 | 103.255 | 88.3927 | 88.3927 | 133.717 | 133.717 | 2 % |
| CPU (s) | 15.6 | 6.9 | 13.8 | 7.5 | 16.3 | 9.6 |  |

### Impulse sensitivity (fit_dco_isf)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| frequency (Hz) | 2,961,839,802 | 2,961,842,550 | 2,961,010,885 | 2,961,010,900 | 2,956,720,717 | 2,956,720,907 | 5 kHz |
| amplitude (V) | 1.1092 | 1.1092 | 0.90756 | 0.90756 | 1.2229 | 1.2229 | 1 % |
| q_max (pC) | 3.20285 | 3.20275 | 2.62200 | 2.62200 | 3.54327 | 3.54327 | 1 % |
| gamma_rms | 0.76662 | 0.7666 | 0.93368 | 0.93368 | 0.80091 | 0.8009 | 2 % |
| gamma_dc | -0.02321 | -0.02323 | -0.06244 | -0.06244 | 0.05986 | 0.05986 | 0.002 |
| CPU (s) | 19.3 | 10.8 | 18.8 | 9.9 | 20.1 | 10.5 |  |

### Core noise (fit_dco_noise)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| white FM (Hz²/Hz) | 0.43679 | 0.43677 | 1.0338 | 1.0338 | 0.35562 | 0.35561 | 5 % |
| flicker FM (Hz²) | 2.3073e+05 | 2.2993e+05 | 1845.5 | 1845.3 | 8.8271e+06 | 8.8289e+06 | 5 % |
| L at 1 MHz (dBc/Hz) | -124.766 | -124.771 | -122.858 | -122.858 | -113.381 | -113.380 | 0.2 dB |
| L at 100 kHz (dBc/Hz) | -98.626 | -98.639 | -102.789 | -102.789 | -83.535 | -83.534 | 0.2 dB |
| flicker corner (kHz) | 528.246 | 526.444 | 1.78524 | 1.78503 | 24821.9 | 24827.4 | 5 % |
| coil share | 0.2996 | 0.2996 | 0.2803 | 0.2803 | 0.3293 | 0.3293 | 0.01 |
| CPU (s) | 2.0 | 1.4 | 2.8 | 1.0 | 4.1 | 2.4 |  |

### Tail noise (fit_tail_noise)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| tail current at 10 kHz (nA/√Hz) | 6.8148 | 6.8151 | 2.534 | 2.534 | 13.745 | 13.745 | 2 % |
| tail current at 1 MHz (pA/√Hz) | 145.58 | 145.58 | 60.629 | 60.629 | 347.82 | 347.82 | 2 % |
| vbp at 10 kHz (nV/√Hz) | 528.27 | 528.27 | 389.46 | 389.46 | 541.97 | 541.97 | 2 % |
| L at 100 kHz (dBc/Hz) | -77.882 | -77.881 | -89.960 | -89.960 | -69.181 | -69.181 | 0.2 dB |
| L at 1 MHz (dBc/Hz) | -120.541 | -120.541 | -131.403 | -131.403 | -111.135 | -111.135 | 0.2 dB |
| CPU (s) | 1.2 | 1.2 | 1.2 | 0.9 | 1.7 | 1.0 |  |

### Drift (fit_drift)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| frequency at the corner (Hz) | 2,940,821,336 | 2,940,821,321 | 2,938,962,608 | 2,938,962,608 | 2,936,942,658 | 2,936,942,860 | 5 kHz |
| up (kHz) | 22239.7 | 22239.7 | 34139.6 | 34139.6 | 3741.36 | 3741.22 | 1 % |
| down (kHz) | -15322.5 | -15322.4 | -3015.6 | -3015.58 | -25977.8 | -25978 | 1 % |
| up at | -40 C 1.89 V | -40 C 1.89 V | -40 C 1.89 V | -40 C 1.89 V | -40 C 1.71 V | -40 C 1.71 V | the same state |
| down at | 125 C 1.89 V | 125 C 1.89 V | 125 C 1.89 V | 125 C 1.89 V | 125 C 1.89 V | 125 C 1.89 V | the same state |
| CPU (s) | 18.4 | 9.2 | 14.2 | 7.9 | 16.1 | 10.0 |  |

## What did not hold the figures

Shorter or coarser runs were tried first and dropped. The frequency of every oscillator deck still creeps up by about 0.1 MHz/ns between 2 and 5 ns, so each figure belongs to its own window.

- A step limit of 30 points a cycle in place of 60 halved the drift's time points but moved up and down by -1.1 % and -1.2 %, partly from the trap rule's frequency warping (8 MHz at 2.94 GHz).
- Measuring over 2 to 4 ns in place of 2 to 5 ns moved the vdda push by 10 %.
- In the ISF run, 32 points a cycle moved the flicker FM by +64 % and turned gamma_dc from -0.023 to +0.097. Four cycles between kicks in place of five moved it by a factor of 6. The ISF's flicker figure is sensitive to how far the amplitude has recovered after each kick, so its own accuracy is worth a look.
- ngspice's device bypass (`.option bypass=1`) cut the tuning deck's load time by a third but moved the tank by -101 kHz.
