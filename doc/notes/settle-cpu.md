# Settling run: CPU time

Nearly all of the settling run's CPU is its loop deck. At ss_125C_1v71 the deck costs about 1 CPU second a reference cycle, and the run needs 1,282 cycles (lock at the end of the fourth window, then the hold). The block fits and the start calibration come before it and take under three minutes. We looked at both parts against the plan's 10 CPU minutes a corner. The DCO search now visits fewer codes, which saves about 40 s at the slow corner and 8 to 20 s at the others. The loop deck itself is unchanged, because nothing we found cuts its cost without moving the DTC edges.

Every figure below is from the settle bench on this branch, with the DTC as its merged extraction, the detector and reference buffer as schematics and the DCO and dividers as the fitted model. Runs are `signoff sim signoff/plumb_edge.toml settle --corner C -j 1` on the shared 8-core machine at a load of 5 to 7, so CPU seconds scatter by about 6 % from run to run, as two identical replays below show.

## Where the time goes

We reran the loop deck of the ss_125C_1v71 run, with its own compiled logic, for its first 100 cycles with `rusage all` at the end. The replay reproduced the run's DTC edges to the femtosecond.

| Per reference cycle, ss_125C_1v71 | Value |
|---|---|
| accepted time points | 355 |
| rejected time points | 108 |
| Newton iterations | 1,554 |
| CPU | 924 ms |

Device loading took 61 % of the CPU, LU factoring 24 %, the solve 6 %, the truncation check 3 % and the event side with Icarus the remaining 6 %. The accepted points sit in four windows, each opened by an edge and held open by the circuit's own activity after it.

| Window | Points a cycle | What moves in it |
|---|---|---|
| reference rise, to the fall of fb | 115 | reference buffer, DTC output crossing, detector decision, then the package's ringdown |
| reference fall, to the rise of fb | 108 | reference buffer, and the DTC's own delayed precharge about 1.6 ns later (nodes pre, pn, nm, fd) |
| fb rise | 55 | start of the DTC ramp |
| fb fall | 76 | DTC reset and the new code through the logic's drivers |

About 34 points a cycle are steps below 3 ps, most of them where the step grows again from about 0.1 ps after a corner of the reference source, a bridge's ramp or a d_cosim output. About 30 are at the 100 ps largest step in the quiet stretches. The rest are set by the truncation error of the transistors while they switch, at trtol 1, which ngspice forces for the XSPICE devices.

## What changed

The DCO search now starts on the nominal set's band for the channel and takes the nominal coarse step for its first jump, as the model bench's DCO fit does. The old search started at code 32 and probed code 33 first. Both searches stop at the first code whose middle lies within half a step of the channel, and the fit at that code is the same three-word tuning run, so the loop's parameters are the same. At ss_125C_1v71 the search now runs codes 27, 12 and 13 instead of 32, 33, 11, 14 and 13.

The divider fit now stops at 22.5 ns instead of 26 ns. Its second fb edge, the last one it reads, comes at 21.18 ns at the slow corner and earlier elsewhere, so the delay it reports is unchanged (212.505 ps at ss_125C_1v71 both ways).

Note that the printed `KC_HZ` of the model can differ, because the coarse step is taken from a different neighbouring code. It has no effect, because the logic holds the coarse code at the band's centre for the whole run.

## Results

| Figure | ss_125C_1v71 before | ss_125C_1v71 after | tt_27C_1v80 after | ff_n40C_1v89 after |
|---|---|---|---|---|
| codes run by the DCO search | 32, 33, 11, 14, 13 | 27, 12, 13 | 27, 26 | 27, 42, 43 |
| DCO search, wall s | 82 | 44 | 24 | 41 |
| fits and calibration, CPU s (cpu_s less the loop deck) | 167.8 | 107 (wall) | 84.9 | 105.4 |
| loop deck, CPU ms a cycle | 1070.3 | 1070.3 (same run) | 954.0 | 926.0 |
| cycles | 1282 | 1282 | 1026 | 770 |
| cpu_s | 1539.9 | about 1480 | 1063.7 | 818.4 |
| lock_us | 10.2472 | 10.2472 | 7.6872 | 5.1271 |
| residual_ps | 1.019 | 1.019 | 1.169 | 1.007 |
| start_error_ps | 29.803 | 29.803 | 30.433 | 29.996 |
| divider_delay_ps | 212.505 | 212.505 | 160.434 | 120.552 |
| DTC edge against the run before | | 0.000 ps at every cycle | same fit, so the same run | same fit, so the same run |

The ss_125C_1v71 run after the change built a deck identical to the one before, line for line, and its model trace matched the run before for all of the 392 cycles it ran before we stopped it to free the machine for the other corners. Its lock time, residual and CPU a cycle are therefore those of the run before. The DCO search times are wall seconds from the files' stamps, which at this load are close to CPU seconds, because each tuning run is one process that never waits. The DTC fit and the calibration did not change and took 19 and 10 s before and 15 and 8 s after, which shows the scatter.

At tt_27C_1v80 and ff_n40C_1v89 we made no full run with the old script. Instead we ran the old search alone at each corner, on the same header and netlist. It ended on the same code with the same fit to every printed digit, so the loop deck and its figures are those that the old script would have given. At tt_27C_1v80 the old search ran codes 32, 33 (one word) and 26 in 32.2 CPU s, against 24 s for codes 27 and 26 now. At ff_n40C_1v89 it ran codes 32, 33 (one word), 42 and 43 in 59.8 CPU s, against 41 s for codes 27, 42 and 43 now.

## Tried and dropped

Each try reran the ss_125C_1v71 loop deck for 100 cycles as above. We compared the DTC's timed edge (the rising crossing of out_p and out_n) with the run before at the same cycle, over the first 36 cycles. After cycle 37 the detector's decisions differ in both tries, and from then on the two loops follow different paths.

| Try | CPU s | Accepted, rejected points | Newton iterations | DTC edge against the run before, mean and spread | At cycle 20 |
|---|---|---|---|---|---|
| deck as it is | 92.4 | 35,467, 10,769 | 155,356 | identical | 0 |
| KLU | 96.6 | 35,437, 10,765 | 155,442 | -0.13 and 0.55 ps | -0.86 ps |
| largest step 1 ns | 89.2 | 34,999, 12,068 | 157,772 | -0.09 and 0.59 ps | -0.73 ps |
| code complement at 1 fs rather than 1 ps | 97.5 | 35,467, 10,769 | 155,356 | identical | 0 |

KLU factors and solves about 30 % faster, but its loading took 15 % longer, so the run was no cheaper. A larger step in the quiet stretches removes only 1 % of the points and adds rejections. The third try was meant to let the code bits' ramps start with the fb ramp at the fall of fb and so save one breakpoint, but the run came out identical to the femtosecond, so the smaller delay did not take effect.

The divider fit at a largest step of half / 12 took 31 s against 39 s at half / 30 in the same conditions and gave 213.02 ps against 212.51 ps, and with no largest step it took 63 s. We kept half / 30, because the saving is small and the step fallback for "timestep too small" stays as it is.

### The edge's noise floor

KLU and Sparse solve the same equations, yet they put the DTC's edge 0.55 ps apart (rms) from cycle to cycle, and clk_ref 0.15 ps apart, with the same codes and fb edges. The points fall in different places, and both the integration and the linear interpolation of the crossings then differ by a few tenths of a picosecond. So any change to the deck, however neutral, moves single edges by more than 0.2 ps, and a change of 0.2 ps can only be read on the mean over many edges. It also changes a detector decision within about 40 cycles, after which the loop takes another path, and the lock time can then move by a window at a corner where the flag is marginal. The settle run keeps the same DTC edges only when its deck and its fitted parameters stay exactly as they are, and that is why only the fits were changed.

## What is left

The plan's 10 CPU minutes a corner would need about 0.4 CPU seconds a cycle at ss_125C_1v71 once the fits are paid, less than half of today's. The steps after breakpoints and in the quiet stretches are under a fifth of the points, so the remaining cost sits in the truncation limit over the DTC, detector and reference buffer's switching. Every tolerance that reaches it (trtol, reltol, chgtol, gear, a damped trapezoidal rule) moved the DTC edges by 0.8 to 3.3 ps in the earlier attempts (Settling run, Attempts that missed). The start calibration took three tries of about 5 s at tt_27C_1v80 and ff_n40C_1v89 and two at ss_125C_1v71, so a better second guess could save at most one of them.
