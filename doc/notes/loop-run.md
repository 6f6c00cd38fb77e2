# Ten-cycle run

The ten-cycle run (bench `loop`, script `scripts/loop.py`) puts the whole IP on transistors in one deck, `plumb_edge` with its package network, and closes the loop through the logic in d_cosim. It starts in lock on 2N = 58.7 with the codes preset, holds the loop filter for five warm-up cycles, and then runs ten reference cycles in the high gear with a 30 ps phase error at the detector on the first of them. A cycle is good when the divider counted the ratio that the logic asked for and the correction opposed the error measured in that cycle. The script then starts the model from the deck's own start state, on the block fits that the model bench makes, and compares the two responses.

## How the deck is built

| Path | Elements |
|---|---|
| supplies | vdda, vddd and vddq, each 1.8 V through `package_supply`, with the chip's vss back to the board through `package_ground` |
| logic's supply | vddl through `package_supply` to vssl, and vssl through `package_ground` |
| reference | 1.8 V square from 50 ohm with 150 ps edges into `ref_in` |
| logic | `pll_top_cosim` under Icarus in d_cosim |
| logic's outputs | 58 kit inv_1 on vddl and vssl, one a bit, each fed with the bit's complement by a dac_bridge (50 ps edges) |
| logic's inputs | clk_ref, fb, early and late, each loaded by one kit inv_1 on vddl and read by an adc_bridge (1 ps) |
| en, bypass | kit inv_1 on vddl, en high and bypass low from the start, so the operating point holds the bias and the tail filter settled |
| lanes | 200 fF on each CML output |

The deck has no initial conditions. After its own operating point, a 20 mA pulse of 50 ps across the tank starts the DCO and a 1 mA pulse of 200 ps across the divide-by-2's master outputs sets the divider's state (see the note on the slow corner's operating point). Both sources are open from 0.4 ns on. The logic is held in reset until 12 ns, after the reference's first real edge (see the note on the reference start), and the reference always starts on a rise, as in the prerun (see the note on the reference's first edge).

## Steps

| Step | What runs | Gives |
|---|---|---|
| DCO tuning | the model bench's DCO fit, `scripts/dco_tune.py` at three fine words a coarse code from the nominal band | coarse code, fine word for 2.935 GHz, kHz per LSB, and the model's tuning curve |
| DTC delay | `dtc` on vddq at code 0 and 1023, driven as in the loop and loaded by `bbpd` | DTC gain and pedestal for the logic |
| detector | the model bench's detector fit, after the prerun | `detector_zero_ps`, from which the errors of both runs are measured, and the metastable window |
| phases and DTC curve | the model bench's phase fit at the nominal sample and its DTC curve fit, after the live run | the model's divider timing and DTC curve |
| prerun | the whole deck with the loop frozen, to 4 ns after its first feedback edge | the deck's own DCO frequency, the DTC edges and the reference buffer's delay |
| live run | the whole deck at the corrected fine word, five frozen and ten live cycles | the cycles, `good_cycles`, `power_mw` |
| model | `model/tencycle.py` under Verilator on the fits above, from the deck's logic words and start error, with the live run's DCO frequency in the warm-up | `step_error_pct` |

The prerun moves the fine word onto channel by the DCO frequency it measures from the tank after the first feedback edge, and scales its DTC edge to the corrected frequency to place the reference. The buffer's delay is taken at the source's third rise (22 ns), because at typical the second still comes 3 ps early (see the note on the start error).

## Figures

| Figure | Meaning |
|---|---|
| `good_cycles` | good cycles of the ten, judged by lock_typical and lock_corners (at least 10) |
| `power_mw` | mean power of the vdda, vddd, vddq and vddl pins over the ten live cycles, judged at typical by power (at most 50 mW) |
| `step_error_pct` | largest gap between the model's and the transistors' accumulated change of phase error since the first live cycle, over the transistors' total change, judged by model_agreement (at most 20 %) |
| `start_error_ps` | error of the first live cycle |
| `detector_zero_ps` | error at which the detector's decision flips |
| `loop_cpu_s` | CPU of the live run's ngspice |
| `fit_cpu_s` | CPU of the detector, phase and DTC curve fits |
| `cpu_s` | CPU of the script and of every process it started, the tuning runs, iverilog and Verilator included |

The cycle table goes to `loop_cycles.csv`, with each cycle's DTC code, the pointer that launched its feedback edge and the deck's own delay from fb to the DTC output. The model's errors, codes and counts beside the transistors' go to `loop_model.csv` in the run folder, with the deck's DTC delay against the fitted curve at the same code, taken from the first cycle.

The model runs on the parameters that the model bench fits, called the same way: the DCO curve, the DTC curve, the detector's offset and metastable window, and the phases at the nominal sample with no mismatch. Nothing else is taken from the deck but the start state. That is the words compiled into the deck's logic (coarse code, fine preset, DTC gain and pedestal, proportional gain), the first live error and the DCO frequency over the last three warm-up cycles. The comparison fails when the model's DTC code or count differs from the deck's in any cycle, because the model would then not be on the deck's residue. The detector, phase and DTC fits run one after another in a worker process, in the run folder's `model_fits`, and the live run waits only for the detector. The divider delay and phase spacings of the live run are still printed beside the fitted ones (see the note on the model on its block fits).

## CPU time

The review of the changed plan found that a clean-clone run of the first release took about 49 CPU minutes a corner for this bench, against 20 in the plan's budget. The second release brought it to 24.1 CPU minutes at tt_27C_1v80. The present bench shortens the prerun and the detector sweeps again, and prints the CPU of each step. Its runs below shared the machine's 8 cores with 8 to 14 other ngspice jobs, and under that load the live run at typical took 8.4 CPU seconds a nanosecond in one attempt against 5.8 in the second release's run, so the simulated length is the fairer measure of what changed.

| Step | Second release, tt_27C_1v80 | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | What changed |
|---|---|---|---|---|---|
| DCO tuning | 63 s (wall) | 71.6 | 98.0 | 85.1 | nothing; five codes are visited at ss |
| DTC delay | 18 | 18.4 | 14.4 | 13.6 | nothing |
| detector zero | 139, sweeps to 192 and 152 ns | 111.9 | 101.4 | 93.9 | each sweep starts on the reference's second edge (12 ns) rather than its third, and ends 5.5 ns after its last clock edge, so they run to 168 and 128 ns |
| prerun | 209, 35 ns | 217.2 | 183.5 | 342.9 | 26 ns, ending 4 ns after the first feedback edge |
| live run (`loop_cpu_s`) | 997, 172 ns | 1123.0 | 1157.2 | 1816.7 | nothing, 172 ns |
| whole script (`cpu_s`) | 1447 (24.1 min) | 1564.6 (26.1 min) | 1575.8 (26.3 min) | 2373.6 (39.6 min) | |

The figures are CPU seconds from the script's own count, from the runs in the results below. At the second release's rate of 5.8 CPU seconds a nanosecond, the 9 ns taken off the prerun save about 52 s a corner and the 47 ns taken off the small sweep decks about 19 s, so the bench at typical would take near 23 CPU minutes on an idle machine. The fast corner costs most, because its live run takes 23 % more time steps than the slow one (38,204 against 31,175) and its operating point needs source stepping, which takes 48 CPU s in each of the two decks. With gmin stepping turned off (`gminsteps=0`) that point took 21 s at ff, but 13 s rather than 6 s at ss and 10 s rather than 5 s at tt, to the same voltages within 1 uV, so the option is not used.

Every ngspice deck of this bench uses the KLU solver, which gave the same tank and DTC edges as Sparse 1.3 to within 0.03 fs over 30 ns of the whole deck and took a fifth less CPU. Device bypass was tried too and refused, because it moved the tank period by 0.02 % and a DTC edge by 2 ps. `cpu_s` counts every process that the script waits for, so the tuning runs, iverilog and Verilator are in it.

Most of what is left is the live run itself, which needs 172 ns: 12 ns of reset while the tank starts, the first count, five warm-up cycles and ten live ones. An earlier release at 7.5 ns was tried and dropped (see the note on the reference's first edge). Fewer points a DCO cycle were not tried, because the trapezoidal rule's period error grows with the square of the step, and by the usual estimate 45 points would already move the tank period by about 0.03 %.

The table above is from the bench with its own detector sweep. That sweep has since given way to the model bench's detector fit, which runs in a worker with the phase and DTC curve fits while the script tunes the DCO, measures the DTC and runs the prerun and the live run. On the shared machine the bench then took 2439.8, 1937.8 and 2085.0 CPU s at tt, ss and ff, of which the worker's fits were 667.7, 445.5 and 533.8, and 31.3, 25.0 and 26.2 minutes of wall time (see the note on the model on its block fits).

## Results

From `signoff sim signoff/plumb_edge.toml loop --corner C -j 1` on this branch at each corner, every block a schematic with its estimated wire load.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| good_cycles | 10 | 9 | 10 |
| power_mw | 27.07 | 22.55 | 30.13 |
| step_error_pct | 12.81 | 15.44 | 12.09 |
| start_error_ps | 30.08 | 26.81 | 33.56 |
| detector_zero_ps | -12.03 | -19.18 | -12.75 |
| coarse code, fine word from the tuning fit | 26, 308.41 | 13, 302.92 | 43, 248.57 |
| DCO in the prerun, in the live warm-up, GHz | 2.936266, 2.934966 | 2.933457, 2.935079 | 2.938959, 2.934949 |
| divider delay, phase spacings (live run), ps | 160.2; 170.1, 169.7, 171.0, 170.6 | 209.6; 169.8, 169.8, 170.7, 171.0 | 124.8; 170.6, 169.5, 171.2, 170.1 |
| loop_cpu_s, cpu_s | 1123.0, 1564.6 | 1157.2, 1575.8 | 1816.7, 2373.6 |

Every cycle counted the ratio asked for. At ss_125C_1v71 the tenth cycle's error was +1.03 ps against the detector's zero from its sweep, and the detector called it early, so that cycle is not judged good. The other cycles at every corner were corrected against their error. The note on the slow corner's operating point gives the reasons. The errors in ps, transistors against the model started with the same fits, were as follows.

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, transistors | 30.08 | 30.63 | 27.58 | 23.73 | 22.25 | 19.05 | 14.97 | 11.10 | 9.71 | 6.05 |
| tt, model | 30.08 | 28.09 | 25.80 | 23.19 | 19.18 | 16.80 | 13.99 | 11.23 | 8.16 | 5.22 |
| ss, transistors | 26.81 | 27.53 | 23.29 | 19.63 | 18.16 | 14.01 | 10.52 | 5.18 | 4.80 | 1.03 |
| ss, model | 26.81 | 24.09 | 21.26 | 18.48 | 14.18 | 11.41 | 8.46 | 4.50 | 1.27 | -1.73 |
| ff, transistors | 33.56 | 32.57 | 31.94 | 27.55 | 25.05 | 23.86 | 19.38 | 16.67 | 13.68 | 10.48 |
| ff, model | 33.56 | 31.70 | 29.72 | 26.64 | 23.34 | 21.06 | 17.88 | 15.35 | 12.30 | 8.98 |

The bench now runs the same fits one after another in its own process, because CI counts every process a bench starts against its cores, and saves only the vectors it writes out; the parts' CPU before and after are in Ten-cycle run: CPU.
