# Shorter block fits

The model bench, the ten-cycle loop bench and the dtc bench make their own block fits at their corner, and with the tail filter fault the model bench runs six times a CI run, so the fits were most of its CPU. Each fit was cut where its figures moved by less than their use allows, and every fitted figure was compared before and after at the three corners, each fit called alone in one process on the header and netlist of the same baseline run (`signoff sim signoff/plumb_edge.toml model --corner C`, schematic with the DTC extracted). CPU seconds move by about 10 % with the machine's load, so each pair was run back to back.

| Fit | tt_27C_1v80 (s) | ss_125C_1v71 (s) | ff_n40C_1v89 (s) |
|---|---|---|---|
| DCO curve, pushing, ISF, core and tail noise, drift | 83.0 to 39.2 | 87.1 to 40.7 | 98.8 to 47.8 |
| DTC curve | 76.3 to 73.3 | 97.1 to 84.5 | 101.5 to 105.2 |
| timing noise | 30.6 to 6.8 | 43.3 to 9.4 | 32.8 to 12.5 |
| detector | 82.0 to 69.5 | 80.0 to 83.0 | 71.6 to 78.8 |
| phases, three mismatch samples | 72.3 to 69.0 | 79.3 to 64.5 | 69.6 to 74.9 |

The DTC curve and the phases came out the same to the last bit, and every other figure moved by less than its tolerance, given with its reason in the sections below. The DTC curve, the detector and the three phase samples could not be cut further without moving the curve by more than 0.1 ps or the pointer errors by more than 0.1 ps, so together they are now about two thirds of the fits' time.

## The DCO


The model bench fits the DCO in six steps at each corner: the tuning curve, pushing, the impulse sensitivity (ISF), the core's noise, the tail noise and the drift over temperature and supply. Together they took 83 to 99 CPU s a corner. They now take 39 to 48 s, and every fitted figure stays within a fifth of the move it is allowed. The decks simulate the same circuit with the same time steps as before. What changed is how many transistors stand in for the code drivers, how many runs the tuning search makes, and how often ngspice is started.

### Shared code drivers

Every oscillator deck drives each of the 44 bank code lines through its own kit buffer, and these static drivers held about 260 of the 420 transistors in the pushing, drift, ISF and noise decks. The 31 thermometer units of the fine bank are identical, and so are its three dither units. Lines of one kind at one level therefore carry identical waveforms, and we tie them to one node driven by one buffer of as many copies. For word 256 that leaves one driver of 16 buffers for the lines that are on and one of 15 for the lines that are off. Noise adds up the same way, because the merged driver's noise current and the merged line's admittance both scale with the count.

The copies are made by putting `m=16` on every transistor of a copy of the kit's buf_2 (`sky130_fd_sc_hd__buf_2_x16` in the deck). An `m=16` on the subcircuit line itself is not enough, because ngspice-45 does not always carry it down to the kit's transistors. In one test deck a buf_2 given `m=16` drove a 100 ohm load like a single buffer (0.27 mA against 4.0 mA for 16 separate buffers), and in another it was multiplied correctly. Used in the pushing deck it moved the tank by 170 kHz and the flicker FM by a third.

Lines are merged only where the netlist shows the units alike, device for device, after the unit's name is taken out (`dco_tune.identical_units`). A bank from extraction names its devices freely and so keeps one driver a line. The coarse and binary fine lines always keep their own drivers, because their units differ in size.

The tuning deck (benches/dco_tune.sp) drives the `dco` cell, whose own 44 buffers stay as drawn. There the level inverters in front of the cell are grouped the same way, by the levels that each line takes over every word of the run. For words 64, 256 and 448 that gives four thermometer groups (t0 to t3, t4 to t15, t16 to t27 and t28 to t30).

### Tuning search

The search used to run all three fine words (64, 256 and 448) at every coarse code it visited. Only the code it ends on needs the quadratic, and every jump and every coarse step uses the mid word alone. Each code is now run at word 256 first, and only the last code gets words 64 and 448. The fit's f_center is the word 256 point itself, because a quadratic through three points passes through all three, so the search takes the same path and gives the same k_coarse. At ss_125C_1v71 it visits codes 27, 12 and 13 and makes five runs where it made nine.

The whole search also runs in one ngspice process. `TuneSession` loads the deck once in pipe mode (`ngspice -p`) and sets the code and word of each run by `alter` on the level sources, which needs no `reset`. Starting ngspice cost about 1 CPU s and each reset about 0.4 s. The tuning deck now also uses KLU (which moved a tank frequency by 0.003 Hz) with a `.save` of the two tank nodes, and it copies in only the kit cells it uses instead of the 88,000-line library. `simulate`, which the tuning script calls, builds the same deck and runs its words as one batch.

### Tolerances

Each figure may move by as much as its use in the model allows.

- The coarse code must stay the same, because another band would change the lock transient itself.
- f_center may move by 5 kHz, which is 0.06 of a fine step (about 84 kHz). The loop's fine word absorbs such an offset, and lock time depends on the band search, which it does not change.
- k1 and k_coarse may move by 1 %. k1 sets the loop gain and the drift row's room in MHz, and k_coarse sets the band search's jumps and the half band that the drift runs start from.
- k2 may move by 5 %. It bows the curve by 0.1 to 0.3 MHz at the ends of the fine range, so 5 % is at most 15 kHz there.
- The pushing and noise figures may move by a few percent (2 % where the figure enters the jitter estimate directly, 5 % for figures that only scale a part of it, 0.2 dB for phase noise). The df/dV figures are printed and not used by the model, and a change of solver alone once moved the drivers' push by 4 %.
- The tail corner may move by 2 %, since it gives the tail's start-up time constant.
- The drift's up and down may move by 1 %, since the drift row compares them with the fine range, and the state they occur in must stay the same.

The figures below stay well inside these limits. The largest moves are f_center by 952 Hz and k2 by 0.6 % at ff_n40C_1v89, the flicker FM by 0.35 % at tt_27C_1v80, and the drift by 195 Hz. The 20 ISF samples moved by at most 0.0005, and the tail noise spectra by at most 0.01 %.

### Runs

The "before" figures come from `signoff sim signoff/plumb_edge.toml model --corner C --out DIR -j 1` (the saved fits of that run), made on the code before these changes at tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89. The CPU figures come from the six fit functions called in one Python process on the header and netlist of that run, in the order of the model bench's DCO chain and with signoff's spiceinit, first on the old code and right after on the new. The "after" figures come from the second of these runs. The old code reproduced every figure of the signoff run to within one part in a million. All figures are from the model's block fits on the schematic netlists of the DCO cells. The machine ran other simulations at the same time (load average 6 to 8 on 8 cores), so the CPU seconds hold only as a comparison between neighbouring runs. In the signoff runs the same six fits took 85, 107 and 107 s.

| Corner | CPU before (s) | CPU after (s) |
|---|---|---|
| tt_27C_1v80 | 83.0 | 39.2 |
| ss_125C_1v71 | 87.1 | 40.7 |
| ff_n40C_1v89 | 98.8 | 47.8 |

#### Tuning curve (fit_dco_curve)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| coarse | 26 | 26 | 13 | 13 | 43 | 43 | the same code |
| f_center (Hz) | 2,939,383,572 | 2,939,383,613 | 2,938,995,659 | 2,938,995,658 | 2,934,494,527 | 2,934,495,480 | 5 kHz |
| fine_center | 256 | 256 | 256 | 256 | 256 | 256 | none |
| k1 (Hz/LSB) | -83587.72 | -83587.69 | -85476.34 | -85476.34 | -83787.25 | -83787.13 | 1 % |
| k2 (Hz/LSB²) | 3.5071 | 3.5065 | 1.4783 | 1.4783 | 4.4556 | 4.4304 | 5 % |
| k_coarse (Hz) | -10,965,184 | -10,965,214 | -12,805,100 | -12,805,107 | -9,330,855 | -9,329,910 | 1 % |
| CPU (s) | 26.4 | 9.7 | 36.4 | 13.5 | 40.5 | 14.3 |  |

#### Pushing (fit_pushing)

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

#### Impulse sensitivity (fit_dco_isf)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| frequency (Hz) | 2,961,839,802 | 2,961,842,550 | 2,961,010,885 | 2,961,010,900 | 2,956,720,717 | 2,956,720,907 | 5 kHz |
| amplitude (V) | 1.1092 | 1.1092 | 0.90756 | 0.90756 | 1.2229 | 1.2229 | 1 % |
| q_max (pC) | 3.20285 | 3.20275 | 2.62200 | 2.62200 | 3.54327 | 3.54327 | 1 % |
| gamma_rms | 0.76662 | 0.7666 | 0.93368 | 0.93368 | 0.80091 | 0.8009 | 2 % |
| gamma_dc | -0.02321 | -0.02323 | -0.06244 | -0.06244 | 0.05986 | 0.05986 | 0.002 |
| CPU (s) | 19.3 | 10.8 | 18.8 | 9.9 | 20.1 | 10.5 |  |

#### Core noise (fit_dco_noise)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| white FM (Hz²/Hz) | 0.43679 | 0.43677 | 1.0338 | 1.0338 | 0.35562 | 0.35561 | 5 % |
| flicker FM (Hz²) | 2.3073e+05 | 2.2993e+05 | 1845.5 | 1845.3 | 8.8271e+06 | 8.8289e+06 | 5 % |
| L at 1 MHz (dBc/Hz) | -124.766 | -124.771 | -122.858 | -122.858 | -113.381 | -113.380 | 0.2 dB |
| L at 100 kHz (dBc/Hz) | -98.626 | -98.639 | -102.789 | -102.789 | -83.535 | -83.534 | 0.2 dB |
| flicker corner (kHz) | 528.246 | 526.444 | 1.78524 | 1.78503 | 24821.9 | 24827.4 | 5 % |
| coil share | 0.2996 | 0.2996 | 0.2803 | 0.2803 | 0.3293 | 0.3293 | 0.01 |
| CPU (s) | 2.0 | 1.4 | 2.8 | 1.0 | 4.1 | 2.4 |  |

#### Tail noise (fit_tail_noise)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| tail current at 10 kHz (nA/√Hz) | 6.8148 | 6.8151 | 2.534 | 2.534 | 13.745 | 13.745 | 2 % |
| tail current at 1 MHz (pA/√Hz) | 145.58 | 145.58 | 60.629 | 60.629 | 347.82 | 347.82 | 2 % |
| vbp at 10 kHz (nV/√Hz) | 528.27 | 528.27 | 389.46 | 389.46 | 541.97 | 541.97 | 2 % |
| L at 100 kHz (dBc/Hz) | -77.882 | -77.881 | -89.960 | -89.960 | -69.181 | -69.181 | 0.2 dB |
| L at 1 MHz (dBc/Hz) | -120.541 | -120.541 | -131.403 | -131.403 | -111.135 | -111.135 | 0.2 dB |
| CPU (s) | 1.2 | 1.2 | 1.2 | 0.9 | 1.7 | 1.0 |  |

#### Drift (fit_drift)

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | May move |
|---|---|---|---|---|---|---|---|
| frequency at the corner (Hz) | 2,940,821,336 | 2,940,821,321 | 2,938,962,608 | 2,938,962,608 | 2,936,942,658 | 2,936,942,860 | 5 kHz |
| up (kHz) | 22239.7 | 22239.7 | 34139.6 | 34139.6 | 3741.36 | 3741.22 | 1 % |
| down (kHz) | -15322.5 | -15322.4 | -3015.6 | -3015.58 | -25977.8 | -25978 | 1 % |
| up at | -40 C 1.89 V | -40 C 1.89 V | -40 C 1.89 V | -40 C 1.89 V | -40 C 1.71 V | -40 C 1.71 V | the same state |
| down at | 125 C 1.89 V | 125 C 1.89 V | 125 C 1.89 V | 125 C 1.89 V | 125 C 1.89 V | 125 C 1.89 V | the same state |
| CPU (s) | 18.4 | 9.2 | 14.2 | 7.9 | 16.1 | 10.0 |  |

### What did not hold the figures

Shorter or coarser runs were tried first and dropped. The frequency of every oscillator deck still creeps up by about 0.1 MHz/ns between 2 and 5 ns, so each figure belongs to its own window.

- A step limit of 30 points a cycle in place of 60 halved the drift's time points but moved up and down by -1.1 % and -1.2 %, partly from the trap rule's frequency warping (8 MHz at 2.94 GHz).
- Measuring over 2 to 4 ns in place of 2 to 5 ns moved the vdda push by 10 %.
- In the ISF run, 32 points a cycle moved the flicker FM by +64 % and turned gamma_dc from -0.023 to +0.097. Four cycles between kicks in place of five moved it by a factor of 6. The ISF's flicker figure is sensitive to how far the amplitude has recovered after each kick, so its own accuracy is worth a look.
- ngspice's device bypass (`.option bypass=1`) cut the tuning deck's load time by a third but moved the tank by -101 kHz.

## The DTC curve and the timing noise


The timing noise fit now runs three short decks where it ran one. The first holds only the edge blocks (reference buffer, feedback buffers, DTC and detector) and runs the transient that gives the slopes. The second holds only the DTC chain at its switching point and makes the seven .noise runs of its stages. The third holds the reference buffer, the ramp DTC and the detector at their switching points, with the edge blocks beside them at rest, and makes the other three .noise runs. The code lines in all three carry static levels through 1 kohm in place of ten kit buffers. The DTC curve fit keeps its decks, codes, order and tolerances, and each of its two runs now ends 3.5 ns after the input edge of its last cycle instead of running that cycle to its end.

Together the two fits now take 80 to 118 CPU seconds a corner, against 107 to 140 before. That is well short of the 55 s we aimed for. Almost all of the saving is in the timing noise fit, and the DTC curve fit is where the rest of the time sits (see The DTC curve fit).

### Why the timing noise fit was slow

ngspice works out a fresh operating point for every .noise run. With the held DTC chain in the deck, that operating point needs dynamic gmin stepping, about 600 Newton iterations over 3,430 equations and about 1.4 s each time, and the old deck paid it about ten times. A profile of the old deck at tt_27C_1v80 put about 40 % of its time in the 3.2 ns transient (which carried every held block along), about a third in the operating points and the rest in the noise sweeps themselves.

In a deck of its own the held DTC chain has 1,246 equations, and its operating point takes about 0.25 s. The reference buffer, the ramp DTC and the detector converge without gmin stepping. The transient only needs the edge blocks. The ten buf_2 cells that held the code lines added 60 transistors to every deck for a static level, and a 1 kohm source (about a buf_2 output on a held line) gave the same figures to 0.1 % at tt_27C_1v80.

The edge blocks must stay in the third deck. They are static there, but their capacitance on vddq and vss sets where the package resonates. Without them the reference buffer's own noise at its output at ff_n40C_1v89 rose 2.5 times at 400 MHz and fell by 12 % at 1 GHz, and its jitter came out 17 % low. The held DTC chain has its own unpackaged supply, so it can leave.

### The DTC curve fit

Each code costs one 10 ns cycle of a circuit of about 1,350 equations, and most of that cycle is spent on real events. At tt_27C_1v80 about 30 % of the time points lie in the 1.5 ns after the rising input edge, and nearly half in the 2.5 ns after the falling edge, where the output resets, the code changes and x and the plates recharge. Device evaluation takes two thirds of the CPU, at about 3.7 Newton iterations a point. So only fewer cycles, looser tolerances or a cheaper circuit could cut it much, and every one we tried moved the curve by more than the fit can afford.

The delay of a code also depends on how the previous fall was integrated. Loosening trtol only outside the timed edges (ngspice `stop when time` and `option trtol` between `resume` calls) moved the delays nearly as much as loosening it everywhere. So the state that the timed edge starts from has to be integrated as tightly as the edge itself.

The shorter last cycle leaves every delay as it was to the last digit, and it saves about 3 % of the simulated time (6.5 ns in 141 and 241 ns at tt_27C_1v80).

### Results

The before runs are the fits at 4236adb, the after runs the fits at 10df2ab. Each fit was called alone in one Python process, one ngspice at a time, on the header and cell netlist that `signoff sim signoff/plumb_edge.toml model --corner CORNER -j 1` left in its run folder (extracted DTC, the other blocks schematic). The before fits gave the same figures as that model bench run to every printed digit. The machine was shared with other work throughout, with a load average of 6 to 7.8 on 8 cores. The before run and the after run of the timing noise fit at a corner were made back to back. The after runs of the DTC curve fit followed 5 to 20 minutes later.

| Corner | DTC curve before (s) | DTC curve after (s) | Timing noise before (s) | Timing noise after (s) | Both before (s) | Both after (s) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 76.3 | 73.3 | 30.6 | 6.8 | 106.9 | 80.1 |
| ss_125C_1v71 | 97.1 | 84.5 | 43.3 | 9.4 | 140.4 | 93.9 |
| ff_n40C_1v89 | 101.5 | 105.2 | 32.8 | 12.5 | 134.3 | 117.7 |

The DTC fit's differences beyond the expected 3 % come from the load. The same fit at tt_27C_1v80 took 77.2 s in the model bench run and 84.3 s in an earlier run alone.

#### DTC curve

The delays at all 1024 codes came out the same before and after at every corner, so the bit weights, grid residuals and every figure derived from them are unchanged too.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| largest change over the codes in use, rms | 0, 0 | 0, 0 | 0, 0 |
| delay at code 0 (ps) | 972.97 | 1344.89 | 719.98 |
| LSB (ps) | 0.4324 | 0.7731 | 0.2381 |
| range (ps) | 442.31 | 790.89 | 243.57 |
| largest grid residual (ps) | 7.549 | 16.470 | 4.391 |
| repeat error of code 0 (ps) | 0.068 | 0.070 | 0.063 |
| last code in use | 481 | 305 | 817 |
| grid step (codes), codes measured | 32, 34 | 16, 41 | 32, 47 |

#### Timing noise

The jitter of one edge, in fs rms, before and after.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| reference buffer | 144.2, 143.4 (-0.5 %) | 215.6, 214.4 (-0.6 %) | 140.3, 139.5 (-0.6 %) |
| DTC | 240.6, 240.4 (-0.1 %) | 438.4, 438.0 (-0.1 %) | 150.4, 150.1 (-0.2 %) |
| detector | 83.7, 83.0 (-0.8 %) | 3492.3, 3490.1 (-0.1 %) | 38.5, 38.1 (-1.0 %) |
| DTC ramp | 90.3, 90.3 | 155.6, 155.6 | 56.7, 56.7 |
| DTC stages a, b1, b2, g, y, z1, out_p | within 0.6 % | within 0.2 % | within 0.5 % |

Of the other fields, the noise densities at 10 MHz are unchanged to 0.04 %. The slopes moved by 0.06 to 1.0 %, because the held blocks' supply currents no longer flow through the package while the edges run, and the white and flicker terms follow the slopes squared (at most 2.0 %, the detector at ff_n40C_1v89).

### How far each figure may move

| Figure | Allowed move | Why |
|---|---|---|
| DTC delays over the codes in use | 0.1 ps | The dtc bench holds the fit within 0.2 ps of its own sweep, and ff_n40C_1v89 already uses 0.138 ps of that. The model's spur and gain figures rest on this curve. |
| last code in use, grid step | none | They choose the codes that the second run measures. |
| delay at code 0, LSB, range, residuals, repeat error | as the delays | They are read from the same delays. |
| timing noise sigmas | 5 % | They only set the reference, DTC and detector parts of the jitter estimate, which is labelled an estimate and sits far inside its row (0.27 ps against at most 2 ps at tt_27C_1v80 in the model bench run above). |

### Tried and dropped

| Change | Saving | Effect on the figures |
|---|---|---|
| DTC step limit 40 ps in place of 20 ps | 3 to 4 % beyond the shorter last cycle (the tt grid run took 47.2 s before and 44.1 s with both, two runs each) | the curve moved by up to 0.054 ps (tt), 0.091 ps (ss, code 175) and 0.040 ps (ff) |
| DTC step limit 100 ps | nothing beyond 40 ps | |
| DTC code bits through 1 kohm in place of buf_2 | about 20 % on the tt bits run | single edges moved by up to 0.045 ps (tt) and 0.131 ps (ss) |
| DTC code bits from inv_2 (the buf_2 output stage alone) | 20 of about 240 transistors | code 0 after 1023 moved by 0.083 ps at ss |
| DTC at trtol=3 | 14 % on the tt bits run | edges up to 0.15 ps later |
| DTC at trtol=2 | 7 % (19 % fewer time points) | edges up to 0.07 ps later |
| DTC at trtol=3, or 2, outside the timed edges only | 27 % or 18 % fewer time points | edges up to 0.12 ps or 0.054 ps later |
| DTC with `bypass=1` | slower | edges up to 0.86 ps off |
| DTC deck saving only v(in), v(out_p) and v(out_n) | none (31.1 and 31.8 s on the tt bits run) | |
| fewer DTC codes: only both sides of every second carry | 7 to 12 codes a corner | interpolation alone moved the curve by 0.116 ps (tt, code 288), 0.067 ps (ss) and 0.173 ps (ff, code 416) |
| fewer DTC codes: no code below the carries | 8 to 13 codes | 0.52 to 1.31 ps, at code 255 or 767 |
| timing noise with the edge blocks left out of the third deck | 1 to 3 s | reference buffer jitter at ff_n40C_1v89 -17 % |

The fewer-codes rows were worked out from the before runs' own measurements, by leaving those codes out of the curve and comparing it with the full one. The history that a changed order adds would come on top. Every other row comes from ngspice runs of the fit's first deck (14 edges) at tt_27C_1v80 or ss_125C_1v71, compared edge by edge with a run without the change.

The DTC fit is therefore left at its measured codes and tolerances. Its share of the 55 s would need about half its edges, or tolerances that move the curve by more than 0.1 ps.

## The detector and the phases


The model bench runs the detector fit once and the phase fit on three mismatch samples (seeds 1, 2 and 3) at every corner, and the ten-cycle loop bench runs both on the nominal sample. Together they took about 155 to 175 CPU seconds a corner, and we wanted them under 80. This note records what was cut, what it saved and why each fitted figure may move as far as it did. The aim is not reached, and the last section says why.

### Changes

In the detector fit, the first coarse sweep is now centred at -10 ps, so its four points sit at +10, -30, -4 and -16 ps. The flip lies at -18.7 ps at tt_27C_1v80 and -28.8 ps at ss_125C_1v71 on the extracted DTC, and the old sweep around 0 ps (plus and minus 20 and 6 ps) missed both, so those corners always paid for a second coarse run. The fallback that moves the sweep by 40 ps when it misses is unchanged.

Every detector run now ends 0.2 ns after the last cycle's sample, which is 4.7 ns after its reference edge. It used to run on to 6 ns and so simulated the falling reference edge and the detector's precharge behind it, which nothing reads.

The phase run stops 0.1 ns after the last expected feedback edge in place of 1 ns. That edge came 0.30 to 0.49 ns early at all three corners for every seed, so at least 0.4 ns of its rising edge is still in the run.

### Runs

The fits were called in one Python process, one simulation at a time, on the header and cells netlist that `signoff sim signoff/plumb_edge.toml model --corner C -j 1` leaves in its run folder. That netlist holds the DTC's merged extraction and the schematics of the other blocks. Each corner ran

```
corner = Corner(name=C, header=RUN / "header.spice", netlist=RUN / "cells.spice", folder=OUT, vdd=VDD)
detector = fit_detector(corner)
samples = [fit_phases(mismatch_corner(corner, seed)) for seed in (1, 2, 3)]
worst = worst_phases(samples)
```

with the parent commit for "before" and this change for "after".

### Fitted figures

| Detector figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| offset (ps) | -18.692 | -18.643 | -28.758 | -28.794 | -16.945 | -16.960 |
| window bound (ps) | 0.064 | 0.135 | 0.128 | 0.042 | 0.071 | 0.052 |
| runs: coarse, fine, check | 2, 3, 2 | 1, 3, 2 | 2, 3, 2 | 1, 4, 2 | 1, 3, 2 | 1, 3, 2 |
| unresolved cycles | 0 | 0 | 0 | 0 | 0 | 0 |
| slowest resolution (ps) | 135.0 | 159.5 | 178.8 | 216.3 | 40.4 | 93.8 |

Corners are tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89. Every search ended on `resolution`.

The phase figures came out the same before and after to the last bit, in every array of every sample. The shorter run takes the same time steps as the longer one up to its own stop, and nothing after the last feedback edge is read. The table therefore gives each value once.

| Corner | Seed | Pointer errors (ps) | Spacings (ps) | Delays to fb (ps) |
|---|---|---|---|---|
| tt_27C_1v80 | 1 | -3.616, -0.045, 0.307, 3.355 | 173.929, 170.709, 173.406, 163.387 | 143.039, 144.939, 144.628, 146.936 |
| tt_27C_1v80 | 2 | -2.949, 1.630, 0.658, 0.661 | 174.937, 169.386, 170.360, 166.748 | 144.455, 143.841, 142.932, 143.363 |
| tt_27C_1v80 | 3, worst | -0.839, -2.275, -1.030, 4.144 | 168.922, 171.603, 175.532, 165.374 | 142.967, 143.825, 143.883, 143.073 |
| ss_125C_1v71 | 1 | -5.126, -0.761, 1.443, 4.443 | 174.723, 172.561, 173.358, 160.789 | 188.600, 191.600, 191.097, 194.117 |
| ss_125C_1v71 | 2 | -3.862, 1.753, 1.653, 0.456 | 175.973, 170.258, 169.161, 166.040 | 190.863, 189.885, 188.813, 189.217 |
| ss_125C_1v71 | 3, worst | 0.868, -6.008, -1.708, 6.848 | 163.482, 174.658, 178.914, 164.377 | 189.633, 189.485, 190.178, 188.850 |
| ff_n40C_1v89 | 1, worst | -3.079, 0.459, 0.209, 2.410 | 173.896, 170.108, 172.559, 164.868 | 111.420, 112.604, 112.629, 114.039 |
| ff_n40C_1v89 | 2 | -3.060, 1.675, 0.523, 0.862 | 175.092, 169.207, 170.697, 166.435 | 112.449, 111.884, 111.431, 111.848 |
| ff_n40C_1v89 | 3 | -1.531, -0.545, -0.835, 2.911 | 171.344, 170.067, 174.104, 165.916 | 111.384, 111.883, 112.199, 111.484 |

The divider delay that the model takes is pointer 0's delay of the worst sample (142.967, 189.633 and 111.420 ps).

The loop bench runs the phase fit on the nominal sample only, without mismatch (`fit_phases(corner)`). Its figures also came out the same before and after to the last bit.

| Corner | Pointer errors (ps) | Spacings (ps) | Delays to fb (ps) |
|---|---|---|---|
| tt_27C_1v80 | -2.739, 1.515, 0.038, 1.186 | 174.612, 168.881, 171.506, 166.432 | 142.891, 144.403, 143.278, 144.297 |
| ss_125C_1v71 | -3.199, 1.465, 0.710, 1.024 | 175.021, 169.603, 170.672, 166.135 | 188.706, 190.807, 189.152, 190.426 |
| ff_n40C_1v89 | -2.606, 1.523, 0.042, 1.041 | 174.486, 168.876, 171.357, 166.711 | 111.310, 112.207, 111.677, 112.449 |

### How far each figure may move

| Figure | Tolerance | Moved by | Reason |
|---|---|---|---|
| detector offset | 0.1 ps | +0.049, -0.036, -0.015 ps | a quarter of a DTC code at typical (0.43 ps) |
| window bound | 0.1 ps | +0.071, -0.086, -0.019 ps | the model needs the window resolved to about 0.2 ps (Model: the detector's window) |
| pointer errors, spacings, divider delay | 0.1 ps | 0 | a quarter of a DTC code at typical |
| worst seed | the same | 3, 3, 1 both times | the model takes that sample's spacings |

The offset is the middle of the last bracket and the window is its width, so any change to where the points land moves both, even on the same detector. Two searches whose brackets both hold the flip and are each at most 0.2 ps wide can put the middle up to 0.2 ps apart, so 0.1 ps is not guaranteed by construction. Here the moves stayed inside it at all three corners. The slowest resolution time only tells how close a point landed to the flip. The model does not use it.

Note that at ff_n40C_1v89 seeds 1 and 2 are only 0.019 ps apart in their largest error (3.079 against 3.060 ps). A change that moves pointer errors by a few hundredths of a ps can swap the worst sample there, which is one more reason the phase run's time steps were left alone.

### CPU time

CPU seconds move with the machine's load, so each corner was run before and after back to back (before at the parent commit, after at this change). The table also gives the simulated time points, which do not depend on the load.

| Corner | Load | Detector CPU (s) | Phases CPU, three samples (s) | Together (s) | Detector time points | Phase time points |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 5.5 to 6.3 | 82.0 to 69.5 | 72.3 to 69.0 | 154.3 to 138.5 | 39852 to 33201 | 15303 to 14988 |
| ss_125C_1v71 | 6.3 to 7.9 | 80.0 to 83.0 | 79.3 to 64.5 | 159.3 to 147.4 | 38896 to 37588 | 15303 to 14988 |
| ff_n40C_1v89 | 7.2 to 7.6 | 71.6 to 78.8 | 69.6 to 74.9 | 141.3 to 153.7 | 34533 to 33581 | 15306 to 14988 |

The load is the one-minute average on eight cores. The detector's saving is a whole run at tt_27C_1v80 (17 % of its time points). At ss_125C_1v71 the zoom's third fine run ended at 0.202 ps, just above the 0.2 ps that stops it, so a fourth fine run used up the coarse run saved. Everything else is the shorter ends of the runs, 2 to 3 % of the points, which is less than the spread of the CPU figures on this machine.

### Tried and dropped

The phase run was tried at other step limits on seed 3 at tt_27C_1v80. The 80-point run shows that the 40-point figures are themselves 0.15 ps (worst error) and 0.36 ps (divider delay) from a finer grid. Any change that moves the time steps under the edges therefore moves the figures by about that much, and all of these were dropped.

| Run | Worst error (ps) | Divider delay (ps) | CPU (s) |
|---|---|---|---|
| 40 points a cycle, as used | 4.144 | 142.967 | 26.9 |
| 30 points a cycle | 3.932 | 143.675 | 18.9 |
| 25 points a cycle | 3.876 | 143.788 | 15.4 |
| 20 points a cycle | 4.171 | 144.270 | 14.1 |
| 80 points a cycle | 3.996 | 142.610 | 40.3 |
| reset released at 2 ns in place of 4 ns | 3.999 | 143.037 | 22.1 |

Cubic interpolation of the crossings on the 40-point run moved the pointer errors by up to 0.10 ps, so it is not a way to a coarser grid either. A `.save` list of the seven nodes the fit reads ran in 26.6 s against 26.9 s, within the load's spread.

For the detector we tried letting the first check pass finish the zoom. The zoom stopped at 0.4 ps and the pass probed at 0.05 and 0.15 ps in place of 0.1 and 0.3 ps, which saves a fine run at every corner. On the tests' stand-in detector that holds its last decision, it missed a 0.2 ps hold completely at a flip of -28.76 ps (window 0.01 ps) and came under 1.5 times the hold in other cases, so it was dropped. Centres of -12, -13 and -14 ps for the coarse sweep failed the wide-window test for a 2 ps hold, and -10 ps passes it.

That wide-window test depends on where the zoom's points happen to fall. With the flip moved away from the test's -15.3 ps, the parent commit's fit also fails it, for example 0.69 ps for a 0.5 ps hold at -28.76 ps, and a 1 ps hold at -18.7 ps stops it with no flip in three coarse sweeps. The real detector has never shown a hold, so no figure here depends on it.

### The feedback load in the phase deck

The phase deck loads fb with the DTC's input inverter (inv_4 on vddq), but it never supplies vddq, so that inverter sits unpowered at 1.5 mV. We ran the three samples at each corner with vddq supplied through the package, placed after every other instance of the deck.

| Corner | Worst seed | Its pointer errors (ps) | Divider delay (ps) | As the deck stands |
|---|---|---|---|---|
| tt_27C_1v80 | 3 | -0.807, -2.418, -1.071, 4.295 | 150.456 | seed 3, 142.967 ps |
| ss_125C_1v71 | 3 | 0.970, -6.199, -1.772, 7.001 | 198.379 | seed 3, 189.633 ps |
| ff_n40C_1v89 | 2 | -3.157, 1.612, 0.556, 0.989 | 118.957 | seed 1, 111.420 ps |

The divider delay grows by 7.5 to 8.7 ps, the pointer errors move by up to 0.23 ps, and at ff_n40C_1v89 the worst sample becomes seed 2 (3.157 ps against seed 1's 3.054 ps). The runs take the same number of time steps as before, and their CPU times (20.6 to 28.1 s) lie within the spread of the unpowered runs on the same loaded machine (20.8 to 27.2 s). The supply must come after every other instance. Placed at the top of the deck it changes the order of the mismatch draws, and seed 3 at tt_27C_1v80 then gave another sample altogether (pointer errors of -4.836, 1.714, 2.011 and 1.112 ps). This fix moves the model's divider delay far beyond the tolerances above, so it is not part of this change.

### What is left

The detector and the three samples still need about 140 to 150 CPU seconds a corner here. The three phase runs alone take 65 to 75 s, and their time steps cannot move without moving the pointer errors by more than 0.1 ps. The detector's search runs about 30 precise cycles of 10 ns, warm-up cycles included, to narrow a 13 ps bracket to 0.2 ps and check it, and each cycle costs 2 to 2.5 s. Reaching 80 s would need one of these: a looser tolerance on the pointer errors (30 points a cycle moves them by 0.21 ps and saves about 30 %), fewer mismatch samples, or a detector search that places each edge from the decision before it inside one run.

## Rows of the model bench

The shorter fits give the same DTC curve and phases, and DCO and noise figures within their tolerances, but the detector fit's points now land elsewhere, so its offset moved by up to 0.05 ps and its window bound, an upper bound from the last bracket, from 0.064, 0.128 and 0.071 ps to 0.135, 0.042 and 0.052 ps at tt, ss and ff. The model draws a random decision for every edge inside that window, so the loop takes another path from the first such edge on. The rows moved as below (model bench at each corner before the change, and the clean-clone run of 3dc3bda after it; model on fits, DTC extracted).

| Row | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| frac_spur_dbc | -48.23, -47.92 | -47.93, -43.85 | -44.14, -44.09 |
| dtc_gain_error_pct | 0.545, 0.516 | 0.521, 0.709 | 0.865, 0.851 |
| lms_cycles | 20,269, 17,423 | 21,628, 22,556 | 798, 794 |
| jitter_ps (estimate) | 0.266, 0.262 | 0.838, 0.820 | 1.355, 1.341 |
| sweep_lock_min | 1, 1 | 1, 1 | 1, 1 |
| lock_time_us | 53.12, 53.12 | 53.12, 53.12 | 53.12, 53.12 |

Every row stays within its limit. The largest move is the worst spur at ss_125C_1v71, which went from 60 - 2^-12 at -47.93 dBc to 60 - 2^-7 at -43.85 dBc (-51.80 dBc there before), the tone at e f_ref / 8 that the phase offsets' LMS leaves near 60 (Phase offsets overshooting the handovers near 60). A tone that moves by 8 dB when only the detector's random draws change is a sensitivity of the model's LMS on that channel, not of the fits, and it now misses the stretch row at ss as well as at ff; it is listed (frac_spur_path).
