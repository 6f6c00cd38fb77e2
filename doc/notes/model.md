# Loop model

The loop model (package `model/`) is an edge-by-edge simulation of the synthesizer in Python, with the RTL itself as the logic. Nothing in it runs at 3 GHz. The DCO is a phase integrator, and every edge that the logic sees (both edges of clk_ref, both edges of fb) is placed at its own time, so the model shows what a linear phase-domain model hides: the bang-bang limit cycle, the DTC's nonlinearity and quantization, the phase spacing errors and the fine modulator. The model bench (`scripts/model_bench.py`, bench `model`) fits the blocks at its corner and then runs the spur sweep, the LMS convergence, the jitter estimate and the design review's runs.

## How a cycle runs

We keep four pending events: the next rising and falling edge of clk_ref, and the next rising and falling edge of fb. The earliest one is taken each time, cocotb advances Verilator to it, and the event is applied.

| Event | What the model does |
|---|---|
| clk_ref rises | The detector samples the level of the delayed feedback edge at the reference edge plus its offset. The level is high from the delayed rising edge until the delayed falling edge, so the sign holds for errors up to fb's high time. Inside the metastable window the decision is drawn from a seeded generator. early and late are driven. |
| clk_ref falls | The logic registers the decision. One femtosecond later the fine bank outputs are read, and the DCO frequency is recomputed from the fitted curve at the coarse code and the bank word (thermometer, binary and dither units). |
| fb rises | The DTC output edge is placed at fb plus the delay of the code in force, from the 1024-point curve. The count just ended is taken off the DCO phase. |
| fb falls | Nothing in the model. The logic passes the next code to the DTC. |

The DCO phase is counted in half periods since the last ideal edge. When it reaches M = 4 (14 + modulus) + ptr - ptr_before, the ideal edge has come, and fb rises after the divider delay plus the timing error of the phase that ptr selects. The phase errors come from the four measured spacings, taken against an even split of the divide-by-2 period. fb falls half a count later, as the selector holds it until the middle of the next count.

The words that an fb edge registers (modulus, ptr, dtc_code) are read at the next event, which is always before they are needed, because the next count is at least 9.5 ns long.

## Parameters

`LoopParams` (model/params.py) holds everything fitted at a corner. `LoopParams.nominal()` gives a set typed in from the first release's block runs at tt_27C_1v80 (schematic), which the tests use.

| Field | Meaning | Nominal | From |
|---|---|---|---|
| coarse, f_center, fine_center, k1, k2 | quadratic tuning curve in the fine word at one coarse code | 27, 2.92985 GHz at 256, -83.0 kHz/LSB, 3.4 Hz/LSB² | dco_tune at words 0, 192, 256, 320, 511 |
| k_coarse | frequency per coarse code | -10.67 MHz | a quarter of the fine range |
| divider_delay | ph0 edge to fb | 161.5 ps | settling run's divider fit |
| phase_spacings | ph0 to ph1, ph1 to ph2, ph2 to ph3, ph3 to ph0 | 164.9, 166.7, 168.1, 167.0 ps | phases bench at 3.0 GHz, selector delays included |
| dtc_delays | fb to the detector's input for codes 0 to 1023 | 460.5 ps + 399.5 ps x code / 1023 with a 2.8 ps bow | dtc bench |
| detector_offset, detector_window | flip point and metastable window | -0.035 ps, 0.008 ps | bbpd bench |
| tail_step_hz, tail_tau | DCO frequency still to come at enable, and the tail filter's time constant | 18 MHz, 1.6 us | estimate from the tail filter corner near 100 kHz |
| noise | spectra for the jitter estimate | empty | model/jitter.py |

The nominal bow is chosen so that the sagitta over the 174 ps window is the dtc bench's 0.58 ps. At the bench, every field comes from the block fits in `model/fits/` at the bench's own corner.

The ideal DTC gain that figures are held against is the reference period over the least-squares slope of the curve from the pedestal code (10 ps above code 0) over one DCO half period.

## The logic

`model/logic.py` compiles `pll_top` with Verilator (timescale 1 fs) through `cocotb_tools.runner`, once per run folder, and runs a list of cases in one simulator process. A case is a coroutine named by module and function, called with the logic handle and its arguments, and its return value comes back to the calling process. A case that raises fails the whole call.

A start in lock loads the presets as the sequencer would: rstn is pulsed, then preset_load and gain_load are held for two falling edges of clk_ref (the second registers G / (I + F)), and fb_preset_load for one fb edge, which stands for the edge with the preset phase. The first DTC edge is then placed at the requested error from the detector's zero.

A channel write keeps the DCO and divider running. The new channel, band and fine word (as band search and frequency acquisition would leave them, 0.4 MHz off) are applied, preset_load is held for the next falling edge of clk_ref, and fb_preset_load for the next fb edge, with that edge's own phase as ptr_preset and a zero residue. G and the offsets are held in the LMS.

A reference cycle costs about 120 us of CPU (Python event loop plus Verilator), measured over 3000 cycles at 2N = 58.7. Outputs are read through the simulator object's integer read and inputs written straight to it, because cocotb's value property rebuilds a LogicArray from a string on every read.

## Figures of the bench

| Figure | Run |
|---|---|
| lms_cycles | LMS on 2N = 58.7 from the register block's reset gain (40000 codes a period), cycles until the gain error stays within 3 % |
| dtc_gain_error_pct | the same run, mean gain over its last 4096 cycles against the ideal |
| frac_spur_dbc | worst tone at the DCO over 2N = 57.6, 58 and 58.5 each plus and minus 2^-7 and 2^-12, and 58.6667 followed by a write to 58 + 2^-7, each after 8192 cycles of settling with the LMS running |
| jitter_ps and jitter_SOURCE_ps | integrated 10 kHz to 50 MHz over 2^17 cycles on 2N = 58.7, an estimate |
| r3_* | converge on 57.6, write 59.99 with G held: gain error and spur at the lock flag and 10 us later |
| r4_spur_gain_3pct_dbc, r4_spur_gain_1pct_dbc | near-integer sweep with G forced 3 % and 1 % high |
| r5_spur_dbc, r5_residual_ps | 5 ps planted on phase 1, on 2N = 58 + 2^-7 and 60 - 2^-7: spur and what the offsets leave |
| u1_third_*, u1_triple_* | LMS from a third and from three times the ideal gain (clipped to the 18-bit word) |
| u5_* | 2N = 60 then 58 with a drift of 15 MHz a millisecond, then a write to 57.6 |

Spurs are taken from the DCO's excess phase at each reference edge, which the integrator gives directly, by `model/spur.py`. The lowest offset searched is half the channel's distance from an integer, but never closer than seven bins of the window. Windows are 2^15 cycles for channels within 2^-9 of an integer or a half and 2^13 otherwise.

The jitter figure is an estimate. Noise sequences shaped to simulated spectra are added to the DCO phase (at every feedback edge and in the recorded phase), the reference edges and the delayed feedback edges. jitter_deterministic_ps is the noiseless run (limit cycle, DTC quantization and nonlinearity, fine modulator), and each source's part is its own run with the deterministic part taken out in quadrature.

The bench runs the LMS at lms_mu = 3. At the register block's reset value of 6, G moves about one quarter code a cycle from the reset gain, and in a nominal run it had moved 6700 of the 14800 codes needed after 30,000 cycles.

## Results

From `python3 scripts/model_bench.py --nominal` at tt_27C_1v80 with LoopParams.nominal() standing in for the fits (model), lms_mu = 4 in that run:

| Figure | Value |
|---|---|
| lms_cycles | 14529 |
| dtc_gain_error_pct | 0.31 |
| frac_spur_dbc | -52.8 |
| r4_spur_gain_3pct_dbc, r4_spur_gain_1pct_dbc | -36.5, -45.2 |
| r3 lock, gain error at lock, spur at lock | 576 cycles, -0.32 %, -54.4 dBc |
| u5 lock, gain error at lock, spur at lock, G moved on the integer channels | 1600 cycles, +0.28 %, -49.2 dBc, 0 % |
| r5_spur_dbc | -31.6 |

## Known failures

On 2N = 60 - 2^-7 the LMS phase offsets do not settle. The pointer rests on one phase for 128 cycles at a time there, and in the nominal model the offsets wandered to (13, 58, 27) codes with nothing planted and (-23, -70, -31) with 5 ps planted, giving 6 to 8 ps rms at the detector and spurs of -42 and -28 dBc. With the LMS off and the ideal gain, the same channel runs at 0.34 ps rms, so the divider and DCO model are not the cause. R5 fails on that channel until the offset adaptation is mended.
