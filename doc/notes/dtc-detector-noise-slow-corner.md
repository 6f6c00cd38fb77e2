# Timing noise: the DTC and the detector at the slow corner

The model bench's timing noise fit (model/fits/noise.py) holds each block at its switching point, runs .noise there and turns the noise into time with the slope of a real edge. Before this change it gave the extracted DTC 2.34 ps sigma an edge at ss_125C_1v71 (about 0.3 ps on the schematic) and the detector 3.47 ps, against 1.20 and 0.086 ps at tt_27C_1v80. Together those two made most of the jitter estimate at the slow corner. We checked both figures with seeded transients of the blocks with their edges running. Neither holds. The DTC figure came from how the fit referred a held chain's noise to its input, and the fit now reads each stage at its own node and adds the ramp's driver noise. The detector figure comes from a held point that the decision never passes through. We found no held point that gives the transient's figure, so the detector part of the fit is unchanged and its slow-corner figure stays high.

Every noise figure here is an estimate from device noise computed by .noise and simulated slopes or transients, because ngspice's devices are silent in a transient. Unless a row says otherwise, the runs are at ss_125C_1v71 on the drawn DTC's extraction, with the DTC at code 517 as in the fit.

## What the held chain gave

The fit held the whole DTC at its switching point with a slow servo on its input, so every stage sat in its linear region at once, and divided the noise referred to the DTC input by the slope of the feedback edge. The noise was integrated from 10 kHz up to the input edge's bandwidth (6.8 GHz at ss). A per-device breakdown of that run (timing noise deck, default solver) shows where the 2.34 ps came from.

| Devices | Stage | Share of the input-referred power |
|---|---|---|
| X60, X129 | out_p | 48 % |
| X71, X140 | z1 | 35 % |
| X70, X138, X139 | restoring stage y | 17 % |
| every other device | | 0.4 % |

The held chain's gain from the DTC input to out_p is 7.6e5 at low frequency, 2.4e3 at 1 GHz and 1.5 at 3.2 GHz on the extraction. The output stages' noise, divided by that gain, rises to 2.7 uV/sqrt(Hz) at 10 GHz, and the integral up to 6.8 GHz is almost all of it. On the schematic the gain at 1 GHz is 2.5e4, ten times more, which is why the schematic gave 0.30 ps. The figure also moved from 2.34 to 2.02 ps when the sweep went from 10 to 20 points a decade, since it sits on the steep side of the roll-off. Nothing in a moving edge divides the output stages' noise by the input's gain at 5 GHz, so this was an artefact of the held point.

For the detector the fit holds the clock high and servoes the differential input until set_b equals rst_b, with the inputs' common mode at mid-rail. At ss the input inverters are far from their switching point at 0.855 V, so the comparator's inputs sit at 1.478 V, the latch pulls the integration nodes down to 14 mV and the input pair is in triode (9 mV across it, 15 uS). The gain from the detector input to set_b - rst_b is then 0.019, against 22.8 at tt, where the comparator's inputs sit at 0.678 V with 0.216 V on the integration nodes. The latch devices carry 97 % of the input-referred power at ss.

## Seeded transients

Each transient copies the fit's edge run, with the DTC at code 517 driven through two kit buffers at the 10 ns reference period, loaded by the detector, and every supply through the package. Noise currents are placed between drain and source of chosen devices as behavioural sources, each driven by a seeded piecewise-linear wave (numpy generator, one seed a run) of Gaussian samples joined by straight lines and scaled to a one-sided density of 1 per sqrt(Hz). The noise runs only in windows around each stage's switching, with samples every 5 ps for the fast stages and every 15 ps for the ramp's driver, so the steps elsewhere can grow. Each device's density is its own drain current noise at the fit's held point, from its .noise contribution over an AC transimpedance from drain to source. The kit's noise model splits the thermal noise between drain and gate, so that ratio moves by up to 3 times between 0.1 and 1 GHz for some devices, and we took the larger value. The driver's density is taken instead at the ramp's own bias (input high, ramp node held where the restoring stage switches). All runs use trap, KLU, reltol 1e-4 and one thread.

Each noisy run has a clean twin with the same windows and no noise, and the jitter is the spread of the edge-by-edge difference of the DTC delay (input to out_p, both at mid-rail), from the third edge on. The clean twins repeat their delay to 9 fs (all windows) and 48 fs (output windows only). A first try with noise windows at the input stages only let the solver take 100 ps steps through the output edge, and its clean twin then moved by up to 3 ps from edge to edge, so those runs were dropped and every later run keeps all windows.

| Run (ss unless named) | Noise sources | Edges | Sigma, ps | CPU s |
|---|---|---|---|---|
| fit's seven main devices | X60, X71, X129, X140, X70, X138, X139, held-point density | 78 | 0.320 +- 0.026 | 254 |
| restoring stage | X70, X138, X139 | 78 | 0.276 +- 0.022 | 279 |
| z1 and out_p | X71, X140, X60, X129 | 78 | 0.234 +- 0.019 | 275 |
| ramp driver | X68, X69 at the ramp's density | 43 | 0.130 +- 0.014 | 378 |
| every stage | 21 path devices, driver at the ramp's density | 43 | 0.409 +- 0.045 | 370 |
| every stage, density scaled with drain current | 23 path devices, density times sqrt(Id / Id held) | 68 | 0.732 +- 0.063 | 881 |
| every stage, tt_27C_1v80 | as "every stage", tt densities | 43 | 0.223 +- 0.024 | 313 |

The clean twins took 259, 803 and 306 CPU s. The "plus or minus" is one standard error of the spread. The run with density scaled by drain current is a bound, not an estimate, because it gives every device its held-point noise per unit current at currents up to ten times larger. For the driver that is 4.4 times the power that .noise gives at the ramp's own bias.

The same seven devices that made 2.0 to 2.3 ps in the fit make 0.32 ps in the transient, with their held-point density left on even where a real edge turns them off. The restoring stage and the output stages are real contributors, though. The restoring stage is driven by the slow ramp on x (0.66 V/ns at ss), so it spends about 270 ps in its linear region, and its own noise at y over the slope of y (6.3 V/ns) is within 20 % of its transient. The driver's noise sums on the ramp for the 1.25 ns from g to y, and sqrt(S T / 2) / I with S = (10.4 pA/sqrt(Hz))^2 and I = 2.14 mA gives 0.121 ps, against 0.130 ps in the transient.

For the detector, each run steps the clock edge against the DTC edge in 60 cycles, in a shuffled order, and reads early 3 ns after the clock. The noise windows run from 100 ps before to 500 ps after the clock source's edge, with 3 ps samples. A probit fit of the decisions against the measured offset gives the sigma, with a 95 % interval from the profile likelihood.

| Run | Offsets around the flip | Noise sources | Sigma, ps (95 %) | CPU s |
|---|---|---|---|---|
| ss, clean | +-8 ps | none | flip between 16.36 and 16.55 ps | 425 |
| ss | +-8 ps | xin, xlatn, xlatp pairs at held-point density | no wrong decision | 425 |
| ss, clean | +-1 ps | none | below 0.056 | 262 |
| ss | +-1 ps | xin, xlatn, xlatp pairs | 0.38 (0.25 to 0.64) | 292 |
| ss | +-1 ps | 11 core devices, density scaled with drain current | 0.44 (0.30 to 0.69) | 272 |
| ss | +-1 ps | input pair only | 0.38 (0.25 to 0.63) | 355 |
| ss | +-1 ps | latch devices only | 0.095 (0.049 to 0.21) | 340 |
| tt, clean | +-1 ps | none | below 0.072 | 376 |
| tt | +-1 ps | xin, xlatn, xlatp pairs, tt density | below 0.093 | 328 |

Two coarse and fine searches for the flip point took 367 CPU s at ss and 265 at tt. With 3.47 ps sigma, the +-8 ps sweep would have put about 10 of its 60 decisions on the wrong side, and none were. The detector's noise in the transient comes from its input pair, not from the latch that dominates the held point, and it is about 0.4 ps at ss with the held-point density, an upper bound because that density is the input pair's triode noise. At tt the fit's 0.084 ps agrees with the transient.

In the edge run at ss, d_p and d_n cross at 0.39 V, and the comparator's own inputs cross about 77 ps later near 0.95 V, while the integration nodes are already falling. The decision is a race between what the early integration stored and the data that keep moving, so no static point stands for it. Two held points were tried. With the common mode servoed until the comparator's inputs sit near 1 V, the figure drops to 1.03 ps, because the input pair is still in triode (20 mV on the integration nodes). With the integration nodes held at mid-rail and set_b and rst_b at the rail, the input pair is saturated (0.95 mS) and its noise summed over a 70 ps integration gives about 40 fs, ten times less than the transient.

## What changed in the fit

The DTC's figure is now the quadrature sum of two kinds of term.

- Each stage's own transistors (those with drain or source on the node) are read at that stage's node in the held chain, for a, b1, b2, g, y, z1 and out_p, and divided by that node's slope in the edge run. The noise is integrated from 1 / (2 pi^2 T), with T the rail-to-rail time at the node's slope, because white current on a capacitor for a time T leaves S T / (2 C^2), which is what its 1 / f^2 spectrum holds above that frequency. Slower noise moves the edge from cycle to cycle and belongs to flicker. Without that floor, z1 and out_p at tt gave 0.43 and 0.40 ps from the held chain's gain at low frequency.
- The ramp is a second DTC with its input high and x held by a source where the restoring stage's input equals its output. The driver's current noise into that source is summed over the time from g to y with the weight (sin(pi f T) / (pi f))^2, from the same floor, and divided by the source's current.

The DTC's flicker is the chain's noise referred to the DTC input over the feedback edge's slope, as before, plus the driver's flicker over the ramp. The held chain now has a supply and ground without the package. Through the shared pins it had carried its noise into the other held blocks, and 40 % of the reference buffer's noise power at ss came from it, so the reference buffer is now read from its own transistors only. The ramp's DTC has a packaged supply of its own, so its 2 to 3 mA leaves the other held blocks' operating points as they were.

Figures of the timing noise fit alone, run outside signoff with the model bench's headers and netlists for each corner, before and after the change, in ps:

| Corner, DTC | Reference before / after | DTC before / after | Ramp | Largest stage (y) | Detector | CPU s after |
|---|---|---|---|---|---|---|
| ss_125C_1v71, extracted | 0.281 / 0.216 | 2.34 / 0.438 | 0.156 | 0.338 | 3.47 / 3.49 | 95 |
| ss_125C_1v71, schematic | 0.294 / 0.215 | 0.299 / 0.334 | 0.109 | 0.247 | 2.77 / 2.80 | 58 |
| tt_27C_1v80, extracted | 0.210 / 0.144 | 1.20 / 0.241 | 0.090 | 0.182 | 0.086 / 0.084 | 71 |
| ff_n40C_1v89, extracted | 0.137 / 0.140 | 0.107 / 0.150 | 0.057 | 0.106 | 0.039 / 0.039 | 103 |

The DTC's new figures sit with the "every stage" transients, 0.438 against 0.409 +- 0.045 ps at ss and 0.241 against 0.223 +- 0.024 ps at tt. The ramp term is larger than the transient's 0.130 ps because it keeps the driver's noise between the floor and 1 GHz, which the transient's 1 GHz density leaves out. The deck before the change took 34 CPU s at ss, and the new one 60 to 100 s, mostly in the seven per-stage noise runs with their device summaries.

## The jitter estimate on the new fit

The model bench ran at ss_125C_1v71 on the new fit (`signoff sim signoff/plumb_edge.toml model --corner ss_125C_1v71`, extracted DTC, estimate). The timing noise fit gave 0.216 ps for the reference buffer, 0.438 ps for the DTC (0.156 of it the ramp) and 3.49 ps for the detector, in 74 CPU s. The jitter estimate went from 0.89 to 0.84 ps, with these parts, each the total less the run without that source.

| Part at ss_125C_1v71, ps | Before (clean-clone run of 149b433) | On the new fit |
|---|---|---|
| DCO core | 0.16 | 0.19 |
| tail and bias | 0.24 | 0.21 |
| reference source and buffer | 0.05 | 0.22 |
| DTC and detector | 0.85 | 0.79 |
| root-sum-square of the parts | 0.90 | 0.87 |
| total | 0.89 | 0.84 |

The DTC and detector part hardly moved, because the detector's 3.49 ps carries it: its power is 63 times that of the DTC's new figure. The smaller parts move by about the two runs' own scatter at ss (0.14 ps, jitter_parts). The spur sweep, the gain error and lms_cycles came out as in the clean-clone run (-47.9 dBc, 0.52 %, 21,628 cycles), since they run without noise.

## Open

- The detector's figure at ss_125C_1v71 stays at 3.49 ps from the held point, against about 0.4 ps in the transient, so the slow corner's jitter estimate still carries a detector term about nine times too large. A right figure needs the decision's dynamics, for example the flip point's shift for small charge kicks at times around the clock edge, and that has not been built.
- The DTC was checked at code 517 only, and the out_n path, which reaches the detector through its own transmission gate, is not in the DTC's figure.
- The transients' device densities come from the held point, and the kit's noise model puts part of the thermal noise on the gate, which a drain-to-source source does not reproduce exactly.
