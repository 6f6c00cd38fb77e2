# Phase spacing under mismatch

Written by `make phases-mismatch` (scripts/phases_mismatch.py) from the schematic with estimated wire loads. Do not edit it by hand.

## Phases bench, tt_27C_1v80, seeds 1, 2, 3, 4, 6, 7, 8

Spacings are between the rising edges of ph0 to ph3 and back to ph0. The largest phase difference is the spread of the four phases' errors against an even grid, and the feedback one adds each phase's delay through the selector to fb.

| Seed | spacing0 (ps) | spacing1 (ps) | spacing2 (ps) | spacing3 (ps) | Largest phase difference (ps) | Largest feedback difference (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | 166.07 | 167.31 | 167.75 | 165.53 | 1.73 | 2.33 | 227 |
| 2 | 167.43 | 166.42 | 167.59 | 165.22 | 1.44 | 2.44 | 230 |
| 3 | 165.92 | 167.73 | 164.88 | 168.14 | 1.79 | 3.13 | 273 |
| 4 | 164.43 | 170.12 | 165.51 | 166.60 | 3.45 | 3.47 | 275 |
| 6 | 163.60 | 165.43 | 175.04 | 162.59 | 8.38 | 10.12 | 252 |
| 7 | 170.20 | 166.01 | 165.75 | 164.69 | 3.54 | 5.34 | 298 |
| 8 | 165.49 | 163.17 | 168.51 | 169.49 | 4.67 | 7.39 | 304 |
| 5 | did not run | | | | | | |
| mean | 166.16 | 166.60 | 167.86 | 166.04 | 3.57 | 4.89 | |
| sigma | 2.16 | 2.15 | 3.44 | 2.28 | 2.43 | 2.93 | |
| least | 163.60 | 163.17 | 164.88 | 162.59 | 1.44 | 2.33 | |
| greatest | 170.20 | 170.12 | 175.04 | 169.49 | 8.38 | 10.12 | |

| Over the samples | Phases | Feedback edges |
|---|---|---|
| Difference of two phases, sigma, pooled over the six pairs (ps) | 2.70 | 3.30 |
| Same, worst pair (ps) | 3.44 | 4.23 |
| Latest phase against phase 0, mean plus 3 sigma (ps) | 7.94 | 11.50 |
| CPU per sample, mean (s) | 266 | |

These samples printed no figures, so the statistics above leave them out and the target fails:

- seed 5: build/sim/phases-mismatch/spec/phases/tt_27C_1v80_short_run_1.0_sample_5/run.log prints no fb_delay_ph0_ps

## Converter bench, tt_27C_1v80, seeds 1 to 30

The converter bench holds the divider, lane buffers and converters without the counter and selector, and a twin of every converter on the same inputs.

| Figure | Value |
|---|---|
| Edge offset of one converter, sigma (ps) | 1.80 |
| Difference of two phases, sigma, pooled over the six pairs (ps) | 3.77 |
| Same, worst pair (ps) | 4.86 |
| Latest phase against phase 0, mean plus 3 sigma (ps) | 10.29 |
