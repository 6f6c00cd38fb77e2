# Settling run

The settling run (bench `settle`, script `scripts/settle.py`) closes the loop with the DTC, the bang-bang detector and the reference buffer on transistors and everything that runs at 3 GHz replaced by an event-driven model. It starts in the high gear just after frequency acquisition and prints the time to a lock flag that then holds. A full transistor loop at 3 GHz would need hours a corner for the 2,000 or so reference cycles that phase acquisition takes, so this run stands in for it beside the ten-cycle transistor run.

## How the deck is built

The logic (`pll_top_cosim` around `pll_top`) and the DCO and divider model (`tb/dco_divider_model.sv`) are compiled together by Icarus as `tb/settle_top.sv` and run inside ngspice as one d_cosim instance. The model is a phase integrator. The DCO frequency comes from the fitted tuning curve at the coarse code and fine bank word that the logic drives, and it is held exactly between code changes. A feedback edge is scheduled when the phase since the last edge reaches M = 4P + k' - k half periods, with P and k' read from the logic's modulus and pointer one picosecond after the previous fb edge, plus the fitted divider delay. fb then stays high for half a count, as the phase selector holds it.

| Path | Elements |
|---|---|
| reference | 1.8 V square, 50 ohm, 150 ps edges, into `ref_buffer` |
| clk_ref | to `bbpd` clk, a kit inv_1 as the logic's clock load, and an adc_bridge (1 ps) into the logic |
| fb | d_cosim (1 ps) through a dac_bridge (50 ps edges) and a kit buf_2 on vddd, standing in for the selector's output stage, into `dtc` |
| dtc_code | d_cosim through a dac_bridge that sends the complement, and one kit inv_1 on vddl a bit, as the logic's own drivers |
| DTC output | out_p and out_n into `bbpd` d_p and d_n |
| early, late | kit inv_1 loads, and adc_bridge (1 ps) back into the logic |
| supplies | vddq (reference buffer, DTC, detector) and vddd (fb stand-in), each 1.8 V through `package_supply`, with vss back to the board through `package_ground` |
| logic's supply | vddl through `package_supply` to vssl, and vssl through `package_ground` |

The vectors of the d_cosim instance are `din[3:0] = {rstn, late, early, clk_ref}` and `dout[11:0] = {lock, dtc_code[9:0], fb}`. The ivlng shim maps the first node of a bracketed XSPICE list to the most significant bit, so the deck lists them from rstn and lock down.

## What is fitted at the corner

Each run makes its own block simulations through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` before the loop runs.

| Quantity | How it is found | Used for |
|---|---|---|
| DCO tuning curve | `scripts/dco_tune.py` at words 64, 256 and 448 of a coarse code, a quadratic in the fine word. The search starts at code 32, takes the coarse step from word 256 of code 33 for its first jump and from the codes already fitted after that, and stops at the first code whose middle lies within half a step of 2.935 GHz. At typical that is codes 32, 33 (one word), 26 and 27. | model frequency, coarse code and fine preset |
| divider delay | `mmd_tspc` and `phase_select` on vddd, clocked by four phases from kit buffers at 2.935 GHz, pointer 0, rising ph0 to rising fb | model fb edge time |
| DTC gain | `dtc` on vddq, its input driven as in the loop and its code by the logic's drivers, loaded by `bbpd`, delay at code 0 and 1023, endpoint slope | `DTC_GAIN` = 4 T_ref / LSB and a 10 ps pedestal in codes |

The model's coarse term is linear with that step. It never acts in this run, because the logic holds the coarse code. A tuning run that fails fails the bench.

## Start and end

The channel is 2N = 58.7 (`CHANNEL_INT` 58, `CHANNEL_FRAC` 734003). The fine preset is put on the fitted curve 0.4 MHz below the channel, so the DCO starts slow, and the first edges are placed 30 ps late at the detector. Both errors push the same way, which is the harder case. Reset is pulsed (high, low at 1 ns, released at 9 ns), and the logic's wrapper loads its presets synchronously while it is held.

The 30 ps is set by short calibration runs of four reference cycles. Each one measures the crossing of out_p and out_n for the second feedback edge against the nearest clk_ref edge and moves the model's first edge by the difference, until it is within 0.5 ps. The second edge is used so that the result does not depend on how the first edge after reset is coded (see the note on the DTC code after reset). The same runs check that every fb edge reaches the DTC one fixed bridge delay after the model's own edge.

The run stops 256 reference cycles after the first rise of lock, or at 22.6 us when lock never comes. `scripts/lock_time.py` then takes the last rising edge of lock and fails when the flag is low at the end or has held for less than 256 cycles. A flag that drops and comes back inside the hold therefore fails the run, as it should. The lock time is counted from the start of the simulation, 9 ns before reset is released.

## Figures

| Figure | Meaning |
|---|---|
| `lock_us` | time to a lock flag that then holds to the end, judged by settle_typical and settle_corners (at most 20 us), printed only when the flag holds |
| `lock_holds` | 1 when the flag holds to the end, else 0 |
| `residual_ps` | rms phase error at the detector over the last 256 reference cycles, from the transistor edges |
| `cycles` | reference cycles simulated in the loop run |
| `cpu_ms_per_cycle` | CPU of the loop run over its cycles |
| `cpu_s` | CPU of the script and of every process it started (ngspice, the tuning runs, iverilog) |
| `start_error_ps` | phase error of the calibrated edge |
| `divider_delay_ps`, `dtc_zero_delay_ps`, `dtc_lsb_fs` | the fitted block figures |
| `vddq_ma` | mean vddq current (reference buffer, DTC, detector) |

The residual is taken between the crossing of the DTC's out_p and out_n and the clk_ref crossing at half supply, over the last 256 clk_ref edges, each with its nearest DTC edge. Its mean is removed before the rms, because the loop settles on the detector's own zero, which sits some ps away from the crossings that we time (see the note on the detector's zero), and the script prints the mean as a note. With the DTC gain at zero on 2N = 58.7 the residue's sawtooth of about 77 ps either way alone gives about 44 ps rms (worked by hand), while the DTC at its fitted gain left 0.90 ps at typical (results below).

## Results

From the whole `signoff run` of the current design (the run that the README quotes), with the DTC, detector, reference buffer, counter, selector and oscillator cells as schematics. The fine word on channel is the fitted curve's, before the 0.4 MHz start offset. The lock time is a multiple of the lock detector's 256-cycle window, and every corner locks at the end of the second window, because the first holds the acquisition transient.

| Corner | Coarse code | Fine word on channel | Divider delay | DTC LSB | lock_us | Cycles | CPU s | CPU ms a cycle |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 27 | 194.1 | 161.5 ps | 391.1 fs | 5.127 | 769 | 885.3 | 1045 |
| ss_125C_1v71 | 13 | 319.1 | 212.4 ps | 632.4 fs | 5.127 | 769 | 836.6 | 988 |
| ff_n40C_1v89 | 42 | 265.8 | 121.8 ps | 207.5 fs | 5.127 | 769 | 969.5 | 1138 |

On this branch, with the logic's lock flag (balance and correlation), the LMS on and every pin and ground packaged, the settle bench at tt_27C_1v80 gave the figures below (schematic DTC, detector and reference buffer, fitted model). The first row is the deck as it was, the second the attempt with a drive resistance described under CPU time, which was not kept.

| Deck | Coarse code | Fine word on channel | start_error_ps | lock_us | residual_ps | Cycles | cpu_s | CPU ms a cycle |
|---|---|---|---|---|---|---|---|---|
| every node saved | 26 | 309.4 | 29.91 | 5.1272 | 0.701 | 770 | 2121.1 | 2439 |
| 1 kohm into the kit cells | 26 | 309.4 | 30.13 | 7.6872 | 0.735 | 1026 | 2136 | 1856 |

At ss_125C_1v71 the deck that keeps only its read vectors (coarse code 13, fine word 303.9 on channel, start error 30.05 ps) locked at 7.6872 us, at the end of the third window as in the sign-off run, with residual_ps 0.845 over 1,026 cycles, 2367 CPU seconds and 2064 ms a cycle. The run at ff_n40C_1v89 was not repeated on this branch. The same deck with the DTC gain forced to half (settle_gainhalf bench, tt_27C_1v80) ran 2,260 cycles at 1933 ms a cycle.

## CPU time

The CPU time a cycle was measured over 100 cycles at ss_125C_1v71 before the run's length was fixed: 767 ms a cycle (schematic DTC, detector and reference buffer, with the placeholder DCO curve). The corner runs of the first release, which lock at 5.1 us and stop at 7.7 us, took 14 to 16 CPU minutes each by their own count, and about 29 a corner in the clean-clone run that the review of the changed plan timed, against 12 in the budget. Their count left out the tuning runs, which `cpu_s` now includes.

With the quiet supply, the logic's pair and both grounds packaged, the run at tt_27C_1v80 took 2121 CPU seconds for 770 cycles, 2.44 CPU s a cycle, against the 1.1 that the budget of 15 CPU minutes a corner allows. The cycle count is set by the lock detector's windows and the hold, so only the cost of a cycle can come down.

### Where the steps go

We timed the loop deck of that run over its first 30 cycles with `rusage all`. A cycle took about 660 accepted and 250 rejected time points and 2,900 Newton iterations, and the device evaluations were 60 % of the CPU. Nearly every point lies in four windows of about 300 ps, after the rise of fb at the DTC, after the DTC's output edge and after the two reference edges, where the step stays at 1 to 3 ps. The quiet rest of a cycle takes about 50 points at the largest step of 100 ps. A breakpoint of a bridge or of the reference source costs three or four points before the step is back where the edges hold it. So neither a larger step in the idle intervals nor a breakpoint-free bridge can save much.

Two things hold the step small. ngspice lowers trtol from 7 to 1 in any deck that has an XSPICE device (it prints "Reducing trtol to 1 for xspice 'A' devices"), so every truncation limit here is seven times tighter than in the block benches, and `.option trtol` has no effect at all. And the package rings after every edge at tens of GHz, with 10 to 25 mV on vss and vssl, and the step follows the ring. Diagnostic decks, not used for any figure, show where the ring lives: with both grounds ideal a cycle takes about 390 points, with the supplies through their resistance alone and the grounds packaged about 360, and with any one of the three supplies through its resistance alone 34 to 40 % fewer points than the full deck.

### What was kept

The deck now keeps only the vectors that the script reads (`.save`). The DTC edges are identical to the femtosecond over the first 30 cycles, so lock_us and residual_ps are those of the first row above. ngspice held 3.8 GB at the end of the full run and now holds about 180 MB, and the 30-cycle run took 53 CPU seconds against 64. That is far short of the budget.

### Attempts that missed

Each attempt was timed over the same first cycles of the loop deck, 30 cycles or 16, and judged by the DTC edge at the detector against a run with reltol 1e-4 (trtol 1) over the first 14 edges after reset. The mean of that difference is the integration error of the DTC's ramp, which the loop does not see because it settles on the detector's own zero. The spread from edge to edge adds to residual_ps, and the deck as it is has 0.10 ps of it.

| Attempt | Cycles | Time points | Newton iterations | CPU s | DTC edge against the reference run, mean / spread (ps) |
|---|---|---|---|---|---|
| deck as it was | 30 | 27,489 | 86,317 | 63.8 | 0.52 / 0.10 |
| only the read vectors saved (kept) | 30 | 27,489 | 86,317 | 53.4 | 0.52 / 0.10 |
| trtol back to 7 (`set xtrtol=7`) | 30 | 14,669 | 48,871 | 39.4 | 3.29 / 0.64 |
| trtol 3 | 16 | 10,222 | 33,059 | 24.1 | 1.19 / 0.32 |
| trtol 2 | 16 | 11,665 | 37,409 | 25.2 | 0.83 / 0.17 |
| chgtol 1e-13 | 30 | 16,883 | 55,623 | 44.4 | 2.43 / 0.21 |
| reltol 3e-3 | 30 | 19,104 | 59,924 | 51.3 | 1.19 / 0.26 |
| KLU | 30 | 27,399 | 86,110 | 68.0 | 0.54 / 0.14 |
| device bypass | 30 | 45,311 | 132,002 | 95.2 | -0.03 / 0.53 |
| gear | 30 | 37,223 | 112,058 | 105.0 | 0.91 / 0.30 |
| xmu 0.3 (damped trapezoidal) | 30 | 21,889 | 68,699 | 56.3 | -1.11 / 0.44 |
| 1 kohm between each bridge and its kit cell | 16 | 11,867 | 37,865 | 31.8 | 0.59 / 0.13 against its own reference run |
| 1 kohm and trtol 2 | 16 | 9,222 | 30,247 | 26.0 | 1.49 / 0.31 against its own reference run |

For comparison, the deck as it was took 14,671 points and 46,054 iterations over 16 cycles. The CPU seconds come from a machine shared with other runs and scatter by about 15 %, so the counts are the better guide.

Three attempts came closest, and each failed on the figures:

1. trtol back to ngspice's default of 7 cuts the points by 47 % and the CPU by about 40 %, near the budget, but the DTC edges move by 3.3 ps and scatter by 0.64 ps from edge to edge, which would add about 0.25 ps to a residual of 0.70 ps. trtol 2 and 3 cut 20 and 30 % at a spread of 0.17 and 0.32 ps.
2. chgtol 1e-13 or reltol 3e-3 cut 31 to 39 % with the edges 1.2 to 2.4 ps off and a spread of 0.21 to 0.26 ps.
3. fb and each code bit reaching its kit cell through 1 kohm, the output resistance of an inv_1 class cell, damps the ring between the bridge's ideal source, the cell's input and the package. It cut the points by a fifth at the same accuracy, and the full run at tt_27C_1v80 took 1856 CPU ms a cycle against 2439. But fb reached the DTC 1.4 ps later, the loop took another path, and the lock flag rose at the end of the third window (7.6872 us) instead of the second (5.1272 us), so the change was not kept. With trtol 2 on top the points fell by another fifth, but the spread rose to 0.31 ps, because the step over the DTC's ramp was then no longer held down by the ringing.

So the cost a cycle can't reach 1.1 CPU s without giving up accuracy at the detector. Once the ringing is damped, the step needed to integrate the DTC's ramp to 0.1 ps is what remains, and the ringing itself comes from the package as drawn, which the run must keep.

### The paddle path

The package's ground has since gained the die's path through the exposed paddle (Package: the die's ground through the paddle), which damps the ring in the model of the package itself, with every tolerance as it was. On the extracted DTC the loop deck then takes half the time points, and the settle runs on the extraction took 20.8, 32.7 and 20.7 CPU minutes at tt, ss and ff (1.38 to 1.43 CPU s a cycle). The DTC edge then lies 0.9 ps further from a reltol 1e-4 run than on the old ground, with 0.07 ps more spread, and that note gives the figures.

## Running it

```
signoff sim signoff/plumb_edge.toml settle --corner tt_27C_1v80 --out build/work/settle/sim
```

By hand, with the five `SIGNOFF_*` variables set, `python3 scripts/settle.py --cycles 100` runs 100 cycles without the lock check and prints the CPU time a cycle.
