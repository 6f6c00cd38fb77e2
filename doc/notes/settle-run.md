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

On this branch, with the logic's new lock flag (balance and correlation, LMS off) and every pin and ground packaged, `make settle` at tt_27C_1v80 gave the figures below. The flag rose at 5.127 us and fell at the end of the next window (7.687 us), so no lock held and the bench failed. The residual at the detector over the last 256 cycles was 0.90 ps rms about a mean of -12.82 ps, so the DTC cancelled the residue. Why the flag fell (balance or correlation) is not known yet, because the deck does not bring out balance_ok and corr_ok.

| Corner | Coarse code | Fine word on channel | Divider delay | DTC LSB | start_error_ps | lock_holds | residual_ps | Cycles | cpu_s | CPU ms a cycle |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 26 | 309.4 | 160.7 ps | 390.6 fs | 30.10 | 0 | 0.90 | 769 | 1770.0 | 2052 |

## CPU time

The CPU time a cycle was measured over 100 cycles at ss_125C_1v71 before the run's length was fixed: 767 ms a cycle (schematic DTC, detector and reference buffer, with the placeholder DCO curve). The corner runs of the first release, which lock at 5.1 us and stop at 7.7 us, took 14 to 16 CPU minutes each by their own count, and about 29 a corner in the clean-clone run that the review of the changed plan timed, against 12 in the budget. Their count left out the tuning runs, which `cpu_s` now includes.

Nearly all of it is the run itself, about 770 cycles at 1.0 to 1.2 CPU seconds each. A cycle takes about 280 accepted time points and 100 rejected ones, nearly all around the reference's two edges and the fall of fb, where the DTC, the detector and the kit cells switch. Neither the largest time step (100 or 200 ps) nor the first step (2 to 20 ps) moves that count by more than a few percent. The device evaluations are about 70 % of it, and a test deck without the ten kit buf_2 on the code lines ran the same time points in 60 % of the CPU. So the logic's drivers are now single kit inverters fed with the complement, and the logic's input loads single inverters as well. KLU saved 6 % here, but with the packaged ground it stopped the divider fit with a time step too small at vss, where Sparse 1.3 runs the same deck, so the settling run keeps Sparse.

On this branch the run at tt_27C_1v80 took 1770 CPU seconds (29.5 minutes), 2052 ms a cycle over 769 cycles, so the bench is far over its budget again. Its deck now has the quiet supply, the logic's pair and both grounds through the package, and ngspice backed up its time step 207,813 times in the run, about 270 times a cycle, with 2,770 load calls a cycle against about 1,300 iterations a cycle in the deck with an ideal ground. KLU stopped the divider fit on the same ground node. The cause is not found yet, and the cycle count is set by the lock detector's windows, so the rate a cycle is where the time must come from.
## Running it

```
signoff sim signoff/plumb_edge.toml settle --corner tt_27C_1v80 --out build/work/settle/sim
```

By hand, with the five `SIGNOFF_*` variables set, `python3 scripts/settle.py --cycles 100` runs 100 cycles without the lock check and prints the CPU time a cycle.
