# CPU of the DTC curve fit and the timing noise fit

The timing noise fit now runs three short decks where it ran one. The first holds only the edge blocks (reference buffer, feedback buffers, DTC and detector) and runs the transient that gives the slopes. The second holds only the DTC chain at its switching point and makes the seven .noise runs of its stages. The third holds the reference buffer, the ramp DTC and the detector at their switching points, with the edge blocks beside them at rest, and makes the other three .noise runs. The code lines in all three carry static levels through 1 kohm in place of ten kit buffers. The DTC curve fit keeps its decks, codes, order and tolerances, and each of its two runs now ends 3.5 ns after the input edge of its last cycle instead of running that cycle to its end.

Together the two fits now take 80 to 118 CPU seconds a corner, against 107 to 140 before. That is well short of the 55 s we aimed for. Almost all of the saving is in the timing noise fit, and the DTC curve fit is where the rest of the time sits (see The DTC curve fit).

## Why the timing noise fit was slow

ngspice works out a fresh operating point for every .noise run. With the held DTC chain in the deck, that operating point needs dynamic gmin stepping, about 600 Newton iterations over 3,430 equations and about 1.4 s each time, and the old deck paid it about ten times. A profile of the old deck at tt_27C_1v80 put about 40 % of its time in the 3.2 ns transient (which carried every held block along), about a third in the operating points and the rest in the noise sweeps themselves.

In a deck of its own the held DTC chain has 1,246 equations, and its operating point takes about 0.25 s. The reference buffer, the ramp DTC and the detector converge without gmin stepping. The transient only needs the edge blocks. The ten buf_2 cells that held the code lines added 60 transistors to every deck for a static level, and a 1 kohm source (about a buf_2 output on a held line) gave the same figures to 0.1 % at tt_27C_1v80.

The edge blocks must stay in the third deck. They are static there, but their capacitance on vddq and vss sets where the package resonates. Without them the reference buffer's own noise at its output at ff_n40C_1v89 rose 2.5 times at 400 MHz and fell by 12 % at 1 GHz, and its jitter came out 17 % low. The held DTC chain has its own unpackaged supply, so it can leave.

## The DTC curve fit

Each code costs one 10 ns cycle of a circuit of about 1,350 equations, and most of that cycle is spent on real events. At tt_27C_1v80 about 30 % of the time points lie in the 1.5 ns after the rising input edge, and nearly half in the 2.5 ns after the falling edge, where the output resets, the code changes and x and the plates recharge. Device evaluation takes two thirds of the CPU, at about 3.7 Newton iterations a point. So only fewer cycles, looser tolerances or a cheaper circuit could cut it much, and every one we tried moved the curve by more than the fit can afford.

The delay of a code also depends on how the previous fall was integrated. Loosening trtol only outside the timed edges (ngspice `stop when time` and `option trtol` between `resume` calls) moved the delays nearly as much as loosening it everywhere. So the state that the timed edge starts from has to be integrated as tightly as the edge itself.

The shorter last cycle leaves every delay as it was to the last digit, and it saves about 3 % of the simulated time (6.5 ns in 141 and 241 ns at tt_27C_1v80).

## Results

The before runs are the fits at 4236adb, the after runs the fits at 10df2ab. Each fit was called alone in one Python process, one ngspice at a time, on the header and cell netlist that `signoff sim signoff/plumb_edge.toml model --corner CORNER -j 1` left in its run folder (extracted DTC, the other blocks schematic). The before fits gave the same figures as that model bench run to every printed digit. The machine was shared with other work throughout, with a load average of 6 to 7.8 on 8 cores. The before run and the after run of the timing noise fit at a corner were made back to back. The after runs of the DTC curve fit followed 5 to 20 minutes later.

| Corner | DTC curve before (s) | DTC curve after (s) | Timing noise before (s) | Timing noise after (s) | Both before (s) | Both after (s) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 76.3 | 73.3 | 30.6 | 6.8 | 106.9 | 80.1 |
| ss_125C_1v71 | 97.1 | 84.5 | 43.3 | 9.4 | 140.4 | 93.9 |
| ff_n40C_1v89 | 101.5 | 105.2 | 32.8 | 12.5 | 134.3 | 117.7 |

The DTC fit's differences beyond the expected 3 % come from the load. The same fit at tt_27C_1v80 took 77.2 s in the model bench run and 84.3 s in an earlier run alone.

### DTC curve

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

### Timing noise

The jitter of one edge, in fs rms, before and after.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| reference buffer | 144.2, 143.4 (-0.5 %) | 215.6, 214.4 (-0.6 %) | 140.3, 139.5 (-0.6 %) |
| DTC | 240.6, 240.4 (-0.1 %) | 438.4, 438.0 (-0.1 %) | 150.4, 150.1 (-0.2 %) |
| detector | 83.7, 83.0 (-0.8 %) | 3492.3, 3490.1 (-0.1 %) | 38.5, 38.1 (-1.0 %) |
| DTC ramp | 90.3, 90.3 | 155.6, 155.6 | 56.7, 56.7 |
| DTC stages a, b1, b2, g, y, z1, out_p | within 0.6 % | within 0.2 % | within 0.5 % |

Of the other fields, the noise densities at 10 MHz are unchanged to 0.04 %. The slopes moved by 0.06 to 1.0 %, because the held blocks' supply currents no longer flow through the package while the edges run, and the white and flicker terms follow the slopes squared (at most 2.0 %, the detector at ff_n40C_1v89).

## How far each figure may move

| Figure | Allowed move | Why |
|---|---|---|
| DTC delays over the codes in use | 0.1 ps | The dtc bench holds the fit within 0.2 ps of its own sweep, and ff_n40C_1v89 already uses 0.138 ps of that. The model's spur and gain figures rest on this curve. |
| last code in use, grid step | none | They choose the codes that the second run measures. |
| delay at code 0, LSB, range, residuals, repeat error | as the delays | They are read from the same delays. |
| timing noise sigmas | 5 % | They only set the reference, DTC and detector parts of the jitter estimate, which is labelled an estimate and sits far inside its row (0.27 ps against at most 2 ps at tt_27C_1v80 in the model bench run above). |

## Tried and dropped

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
