# Ten-cycle run

The ten-cycle run (bench `loop`, script `scripts/loop.py`) puts the whole IP on transistors in one deck, `plumb_edge` with its package network, and closes the loop through the logic in d_cosim. It starts in lock on 2N = 58.7 with the codes preset, holds the loop filter for five warm-up cycles, and then runs ten reference cycles in the high gear with a 30 ps phase error at the detector on the first of them. A cycle is good when the divider counted the ratio that the logic asked for and the correction opposed the error measured in that cycle. The script then starts the model the same way, with the parameters it has just fitted, and compares the two responses.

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

The tank starts from the same kick as the dco bench (see the note on the tank kick), and the logic is held in reset until 12 ns, after the reference's first real edge (see the note on the reference start).

## Steps

| Step | What runs | Gives |
|---|---|---|
| DCO tuning | `scripts/dco_tune.py` at three fine words a coarse code, searching as the settling run does | coarse code, fine word for 2.935 GHz, kHz per LSB |
| DTC delay | `dtc` on vddq at code 0 and 1023, driven as in the loop and loaded by `bbpd` | DTC gain and pedestal for the logic |
| detector zero | reference buffer, DTC and detector with the feedback edge sliding 10 ps a cycle over 16 cycles, then 1 ps a cycle over 12 cycles around the flip | `detector_zero_ps`, from which every error is measured |
| prerun | the whole deck with the loop frozen, to two cycles after the reset release | the deck's own DCO frequency, the DTC edges and the reference buffer's delay |
| live run | the whole deck at the corrected fine word, five frozen and ten live cycles | the cycles, `good_cycles`, `power_mw` |
| model | `model/tencycle.py` under Verilator with the fits above, the live run's own divider timing and its DCO frequency in the warm-up | `step_error_pct` |

The prerun moves the fine word onto channel by the DCO frequency it measures from the tank after the first feedback edge, and scales its DTC edges to the corrected frequency to place the reference. The buffer's delay is taken edge by edge from the source's third rise on (see the note on the start error).

## Figures

| Figure | Meaning |
|---|---|
| `good_cycles` | good cycles of the ten, judged by lock_typical and lock_corners (at least 10) |
| `power_mw` | mean power of the vdda, vddd, vddq and vddl pins over the ten live cycles, judged at typical by power (at most 50 mW) |
| `step_error_pct` | largest gap between the model's and the transistors' accumulated change of phase error since the first live cycle, over the transistors' total change, judged by model_agreement (at most 20 %) |
| `start_error_ps` | error of the first live cycle |
| `detector_zero_ps` | error at which the detector's decision flips |
| `loop_cpu_s` | CPU of the live run's ngspice |
| `cpu_s` | CPU of the script and of every process it started, the tuning runs, iverilog and Verilator included |

The cycle table goes to `loop_cycles.csv` and the model's errors beside the transistors' to `loop_model.csv` in the run folder.

The model's detector has no offset, because the errors are already taken from the detector's zero. Its divider delay and the four phase spacings come from the live run itself: each phase's rising edges against ph0, and each feedback edge against the last edge of the phase that the pointer chose, over the warm-up and live cycles. Its DTC curve is the straight line through the two fitted delays.

## CPU time

The review of the changed plan found that a clean-clone run of the first release took about 49 CPU minutes a corner for this bench, against 20 in the plan's budget. We timed the first release's script again at tt_27C_1v80 on its own netlist, up to the start of the live run. The ngspice steps are CPU seconds from ngspice's own count and the tuning steps are wall seconds of a single-thread run, on a machine shared with other jobs.

| Step | First release | Now | What changed |
|---|---|---|---|
| DCO tuning | 52 s, 15 transients over five codes | 63 s, 8 transients over three codes | three words in one run a code, and fewer codes visited |
| DTC delay | 25 s | 18 s | KLU |
| detector zero | 349 s, 80 cycles sliding 2 ps | 139 s, 16 cycles sliding 10 ps and 12 sliding 1 ps | the flip is found coarsely first, then placed twice as finely as before |
| prerun | 466 s, 82 ns | 209 s, 35 ns | the DCO frequency is taken from the tank, so two feedback edges are enough |
| live run | not timed, about 1000 s at the prerun's rate (estimate) | 997 s, 172 ns | KLU, and the run ends 0.5 ns after the eleventh reference edge |
| model | none | about 10 s | Verilator build and two short runs |
| whole script (`cpu_s`) | about 49 min in the clean-clone run | 1447 s (24.1 min) | |

The "now" column is the run at tt_27C_1v80 in the results below, on the netlist with the quiet supply, the packaged grounds and the bank code drivers inside `dco`. Every ngspice deck of this bench uses the KLU solver, which gave the same tank and DTC edges as Sparse 1.3 to within 0.03 fs over 30 ns of the whole deck and took a fifth less CPU. Device bypass was tried too and refused, because it moved the tank period by 0.02 % and a DTC edge by 2 ps. `cpu_s` now counts every process that the script waits for, so the tuning runs, iverilog and Verilator are in it, where before only the script's own ngspice runs were.

So the bench is still about 4 CPU minutes over its budget at typical, and most of what is left is the live run itself. The whole deck costs about 5.8 CPU seconds a nanosecond at 50 points a DCO cycle, and the live run needs 172 ns: 12 ns of reset while the tank starts, the first count, five warm-up cycles and ten live ones. That rate is the first release's with Sparse, so the 44 kit buffers that now re-drive the bank codes inside `dco` and the package network on every pin took up what KLU saved, even with the logic's 58 drivers now single kit inverters. Three warm-up cycles instead of five, now that every decoupling is damped within a nanosecond, would save about 2 minutes, but the plan sets five.

## Results

From `make loop` at tt_27C_1v80 on this branch, every block a schematic with its estimated wire load.

| Figure | Value |
|---|---|
| good_cycles | 10 |
| power_mw | 26.01 |
| step_error_pct | 12.98 |
| start_error_ps | 31.58 |
| detector_zero_ps | -12.97 |
| coarse code, fine word from the tuning fit | 26, 308.41 |
| DCO in the prerun, in the live warm-up | 2.936734 GHz, 2.934872 GHz |
| divider delay, phase spacings (live run) | 166.6 ps; 170.3, 170.0, 170.8, 170.3 ps |
| loop_cpu_s, cpu_s | 996.6, 1447.2 |

Every cycle counted the ratio asked for and was corrected against its error. The model, started with the same fits, follows the transistors' accumulated change within 2.8 ps of their 21.8 ps (cycle 2, where the transistors' error grew by 1.7 ps while the model's fell by 1.2 ps).

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| transistors, ps | 31.58 | 33.25 | 30.39 | 25.94 | 25.10 | 22.19 | 18.12 | 14.46 | 13.68 | 9.79 |
| model, ps | 31.58 | 30.42 | 28.18 | 25.66 | 22.47 | 20.15 | 17.42 | 15.23 | 12.47 | 9.62 |
| fine word from warm-up, LSB | -11 | -11 | -11 | -11 | -11 | -11 | -11 | -11 | -11 | -12 |
