# Closed-loop logic cases

The product's digital top, `pll_digital`, runs under cocotb inside the same edge-by-edge analog loop as the model bench (Loop model, section How a cycle runs). The DCO phase integrator, the tuning curve with the tail's start-up, the divider count, the feedback path through the selected phase, the DTC and the detector all come from `model/analog.py`, which `model/loop.py` uses too, so a fix to the analog model reaches both benches. The parameters are `LoopParams.nominal()`, the typical corner.

The logic cases add what the product top has around the loop core. The DCO runs only while `dco_en` is high, and the tail's start-up is counted from its rising edge. The window counter counts rising edges of phase 0 between the edges of `window_en` and wraps at 2048. The divider starts on the first phase 0 edge after `div_rstn` rises and stops while it is low. The logic itself is the RTL, and software reaches it only over APB, as the bring-up code will.

The analog side runs as its own cocotb task, so register accesses never stall an edge. Every case draws its random start phases from its own fixed seed.

We run every case under Icarus and under Verilator:

```
python3 scripts/logic_cases.py
```

The script writes its builds and logs under `build/logic_cases` (or `$SIGNOFF_DIR`) and prints one line a case and simulator, then `failures`, `cal_fail_flagged`, `lock_time_us` and `cpu_s`. A case that fails or doesn't run to its end is printed as a miss and counted in `failures`, and a simulator that can't build makes the script exit non-zero.

The `logic` bench (`scripts/logic_bench.py`) runs the reset test of `pll_top` under Icarus first and then these cases. It prints the figures below, and it fails when the reset test or a simulator can't run, when a figure is missing, or when the cases print a line it can't read.

| Figure | Meaning |
|---|---|
| reset_unknowns | output bits of `pll_top` unknown after reset (tb_pll_top) |
| failures | cases that failed or did not run, summed over both simulators |
| cal_fail_flagged | 1 only when both simulators end the calibration failure case with cal_fail set and no lock |
| lock_time_us | the slower of the two simulators' worst lock time with G held |
| cpu_s | CPU time of the whole bench, builds included |

```
signoff sim signoff/plumb_edge.toml logic --out build/sim/logic
```

## Cases

| Case | Review item | Passes when |
|---|---|---|
| reset_outputs_known | reset test | no output of `pll_digital` is unknown from the assertion of reset on, through 200 cycles after enable |
| band_search_channels | R1 | over 200 channels from 2.88 to 3.00 GHz, each searched from a new random phase, the band is within 3.2 MHz of the nearest and the searched fine word lies in 51 to 460 |
| divider_dco_half_percent_off | R2 | with the DCO held 0.5 % fast, over 3,000 counts with fb sliding over the reference, every count is I or I + 1 and the accumulated error spans at most one half period |
| divider_dco_two_percent_off | R2 | the same with the DCO 2 % slow |
| first_lock | U1 | lock from enable with the LMS running from the reset gain, settled fine word in 51 to 460 |
| lock_time_gain_held | R1, lock time | with G held, writes to 59.3 and to six channels midway between band centres each lock, with the settled fine word in 51 to 460 |
| channel_59p9_then_60p0 | u3 | after 59.9 and 60.0 written back to back, the loop core never sees a word above 60.0, no count exceeds 60, and the loop locks |
| refused_channel | m1 | 2N = 60 + 2^-20 sets channel_error, leaves the register and the loop core's channel alone, and starts no relock |
| calibration_failure | cal_fail | with a DTC that delays nothing, the sequencer ends in FAILED with cal_fail set and the lock pin never high |
| gain_from_a_third | U1 | with G preset to a third of its right value, lock comes within 40,000 cycles of the normal gear and G is within 3 % |

The midway channels are 2N = 57.8501, 58.2769, 58.7038, 59.1307, 59.5575 and 59.9844 on the typical curve, where band rounding leaves the most for the fine word.

## Results

From one run of the `logic` bench (`signoff sim signoff/plumb_edge.toml logic`), RTL with the model's typical parameters, Icarus and Verilator giving the same verdicts:

| Figure | Value |
|---|---|
| reset_unknowns | 0 |
| failures | 0 |
| cal_fail_flagged | 1 |
| lock time from a channel write with G held, worst of 7 channels | 47.5 us (best 42.4 us) |
| first lock from enable, G from the reset preset 58 % off | 123.5 us |
| gain_from_a_third | lock 8,832 cycles into the normal gear, G 0.44 % off |
| band search, worst band against the nearest over 200 channels | 1.2 MHz |
| searched fine words over 200 channels | 172 to 340 |
| settled fine words over the 7 held-gain channels | 192 to 320 |
| CPU time of the bench, builds included | 2.7 minutes (160 s) |

These are model figures, from the typical corner's parameters only. The calibration failure ends on the 160-window bound or on G at a clamp, whichever comes first, and the case passes on either.

With the planted fault that leaves the core's lock flag out of its reset, the same bench gives reset_unknowns = 1 and every case still passes. The product's lock pin comes from the sequencer, which resets on its own, so only the reset test of `pll_top` can see this fault.

## One analog model

The logic cases used to carry their own copy of the DCO, divider, DTC and detector. That copy raised fb at the ideal phase edge and held it high for a fixed 5 ns, while the model bench raises fb after the divider delay and the selected phase's error and holds it until the middle of the next count. Both now take these pieces from `model/analog.py`. The model loop's records came out bit for bit the same before and after the move (two runs of 1,500 cycles at 2N = 58.7, one of them with DCO noise, and a channel write from 57.6 to 59.99), and every logic case kept its verdict.
