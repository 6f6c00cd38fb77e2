# Model DTC curve in random code order

The model's DTC curve comes from one short transient in the model bench (see Block fits for the loop model, section DTC). Until now that run stepped code 0, then the single bits in rising order and full scale, and only the coarse grid came in a shuffled order. Each bit weight was therefore measured right after a code that differed from it by a few bits. In the loop the code jumps by up to 900 from one edge to the next, and DTC design (section Results) shows about 0.5 ps of history error at the slow corner, so a curve taken in code order is not the curve the loop sees. The bit weights matter most here, because every code of the curve is a sum of them.

## What changed

The fit now measures the same 18 codes (code 0 twice, the ten single bits, full scale and the grid at 192, 384, 576, 768 and 960) in one fixed-seed random order (seed 1), after one warm-up edge at code 0:

    0 | 1023 0 512 576 256 32 768 384 2 4 8 64 0 128 1 960 192 16

The first measured step is the largest jump there is, and code 0 is measured once after 1023 and once after 64. The curve takes code 0 as the mean of the two, and their difference is printed as repeat_error_s. Nothing else in the fit moved, and the transient has the same length. Two back-to-back ngspice runs of the two decks at tt_27C_1v80 took 67.0 CPU seconds in code order and 64.4 in random order (24,668 and 25,156 time points), so the CPU time is unchanged.

## What moved

Both orders were run with the fit alone, in the environment that `signoff sim` gives the model bench at each corner (schematic with estimated wire loads). The window is the one the ideal gain is taken over, from the pedestal (code 53) over one DCO half period at 2N = 58.7, and "INL of the curve" is the largest distance of the model's curve from its endpoint line over that window.

| Figure | tt_27C_1v80, code order | tt_27C_1v80, random order | ss_125C_1v71, code order | ss_125C_1v71, random order |
|---|---|---|---|---|
| Delay at code 0 (ps) | 448.71 | 448.74 | 597.76 | 597.69 |
| Range, code 0 to 1023 (ps) | 398.81 | 398.82 | 644.57 | 644.60 |
| Bits 0, 1 and 2 (ps) | 0.463, 0.872, 1.688 | 0.392, 0.782, 1.613 | 0.658, 1.304, 2.603 | 0.672, 1.298, 2.659 |
| Grid residual at 768 and 1023 (ps) | -3.45, -9.14 | -3.34, -8.63 | -4.30, -11.36 | -4.39, -11.92 |
| Code 0 measured twice, difference (ps) | 0.025 | 0.034 | 0.041 | 0.077 |
| Ideal gain on 2N = 58.7 (codes a reference period) | 25221.3 | 25219.2 | 15678.8 | 15684.7 |
| INL of the curve over the window (ps) | 0.87 | 0.71 | 1.05 | 1.30 |

Taken against code 0, the random-order curve moved by at most 0.36 ps inside the window at both corners (code 447 at typical, code 253 at the slow corner) and 0.16 to 0.19 ps rms. Over the whole range the largest moves are 0.41 ps at code 511 (typical) and 0.49 ps at code 765 (slow corner). At typical the move sits on the codes that end in a run of ones, because bits 0 to 5 together came out 0.34 ps lighter once each was measured after an unrelated code (codes 63, 127, 255 and 511 all moved by -0.34 to -0.41 ps, while the codes just above them moved by less than 0.02 ps). At the slow corner the same codes moved the other way, by +0.18 to +0.37 ps. The ideal gain moved by less than 0.04 %, so the gain figures of the bench do not depend on the order.

The INL of the model's curve is not the dtc bench's figure. Each bit weight comes from a single edge, so a history error on that edge lands on every code that holds the bit. The curve's INL therefore rose at the slow corner, from 1.05 to 1.30 ps, even though the history error on any single edge is about the size of the table's moves. The INL row is judged on the dtc bench's own sweep.

## The model bench after the change

Along with the new order, the model now starts the logic with the product's pedestal of 53 codes, where it took the first code 10 ps above code 0 (25 at typical and 16 at the slow corner on these curves), and the ideal gain is now taken from code 53. The model bench prints dtc_clipped_codes, the number of reference cycles whose DTC code sat at 1023 or at 0 over the LMS run from the reset gain and the spur sweep, so a DTC whose range is too short for pedestal, half period and offsets shows up there. Figures are model on schematic fits, and jitter is an estimate. The earlier figures are from the second release's clean-clone sign-off run.

| Figure | tt_27C_1v80 before | tt_27C_1v80 now | ss_125C_1v71 before | ss_125C_1v71 now | ff_n40C_1v89 before | ff_n40C_1v89 now |
|---|---|---|---|---|---|---|
| frac_spur_dbc | -47.2 | -46.9 | -45.0 | -46.6 | -44.0 | -44.8 |
| dtc_gain_error_pct | 0.002 | 0.17 | 0.45 | 0.44 | 0.22 | 0.28 |
| lms_cycles | 7,393 | 7,319 | 12,330 | 12,278 | 3,719 | 3,712 |
| jitter_ps (estimate) | 0.52 | 0.53 | 0.97 | 0.97 | 1.55 | 1.52 |
| dtc_clipped_codes | | 0 of 294,912 | | 0 of 299,008 | | 0 of 290,816 |
| cpu_s | | 563 | | 571 | | 582 |

Every change is within the scatter that a 0.07 ps move of the detector's offset gave in Loop model (section CPU time), where the gain error moved by up to 0.25 percentage points and the spurs by up to 2.5 dB.

The fast corner leaves the least room below the pedestal. The LMS run there ends with offsets of -20, -16 and -29 codes, and R5, which plants 5 ps on phase 1 on top of the worst phase sample, drives them to -47, -21 and -34 codes on 2N = 60 - 2^-7. That leaves 6 codes (about 1.2 ps) above code 0 for a residue near zero. Note that the R5 runs are not among those that dtc_clipped_codes counts. At the top, the largest code at the fast corner is about 53 + 841 = 894 (a DCO half period on 2N = 57, at the ideal 47,900 codes a reference period), and the offsets there came out negative, so the schematic's 213 ps range leaves about 130 codes. A drawn DTC with less range will show up in dtc_clipped_codes at that corner first.
