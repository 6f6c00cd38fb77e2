# CPU time of the detector and phase fits

The model bench runs the detector fit once and the phase fit on three mismatch samples (seeds 1, 2 and 3) at every corner, and the ten-cycle loop bench runs both on the nominal sample. Together they took about 155 to 175 CPU seconds a corner, and we wanted them under 80. This note records what was cut, what it saved and why each fitted figure may move as far as it did. The aim is not reached, and the last section says why.

## Changes

In the detector fit, the first coarse sweep is now centred at -10 ps, so its four points sit at +10, -30, -4 and -16 ps. The flip lies at -18.7 ps at tt_27C_1v80 and -28.8 ps at ss_125C_1v71 on the extracted DTC, and the old sweep around 0 ps (plus and minus 20 and 6 ps) missed both, so those corners always paid for a second coarse run. The fallback that moves the sweep by 40 ps when it misses is unchanged.

Every detector run now ends 0.2 ns after the last cycle's sample, which is 4.7 ns after its reference edge. It used to run on to 6 ns and so simulated the falling reference edge and the detector's precharge behind it, which nothing reads.

The phase run stops 0.1 ns after the last expected feedback edge in place of 1 ns. That edge came 0.30 to 0.49 ns early at all three corners for every seed, so at least 0.4 ns of its rising edge is still in the run.

## Runs

The fits were called in one Python process, one simulation at a time, on the header and cells netlist that `signoff sim signoff/plumb_edge.toml model --corner C -j 1` leaves in its run folder. That netlist holds the DTC's merged extraction and the schematics of the other blocks. Each corner ran

```
corner = Corner(name=C, header=RUN / "header.spice", netlist=RUN / "cells.spice", folder=OUT, vdd=VDD)
detector = fit_detector(corner)
samples = [fit_phases(mismatch_corner(corner, seed)) for seed in (1, 2, 3)]
worst = worst_phases(samples)
```

with the parent commit for "before" and this change for "after".

## Fitted figures

| Detector figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| offset (ps) | -18.692 | -18.643 | -28.758 | -28.794 | -16.945 | -16.960 |
| window bound (ps) | 0.064 | 0.135 | 0.128 | 0.042 | 0.071 | 0.052 |
| runs: coarse, fine, check | 2, 3, 2 | 1, 3, 2 | 2, 3, 2 | 1, 4, 2 | 1, 3, 2 | 1, 3, 2 |
| unresolved cycles | 0 | 0 | 0 | 0 | 0 | 0 |
| slowest resolution (ps) | 135.0 | 159.5 | 178.8 | 216.3 | 40.4 | 93.8 |

Corners are tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89. Every search ended on `resolution`.

The phase figures came out the same before and after to the last bit, in every array of every sample. The shorter run takes the same time steps as the longer one up to its own stop, and nothing after the last feedback edge is read. The table therefore gives each value once.

| Corner | Seed | Pointer errors (ps) | Spacings (ps) | Delays to fb (ps) |
|---|---|---|---|---|
| tt_27C_1v80 | 1 | -3.616, -0.045, 0.307, 3.355 | 173.929, 170.709, 173.406, 163.387 | 143.039, 144.939, 144.628, 146.936 |
| tt_27C_1v80 | 2 | -2.949, 1.630, 0.658, 0.661 | 174.937, 169.386, 170.360, 166.748 | 144.455, 143.841, 142.932, 143.363 |
| tt_27C_1v80 | 3, worst | -0.839, -2.275, -1.030, 4.144 | 168.922, 171.603, 175.532, 165.374 | 142.967, 143.825, 143.883, 143.073 |
| ss_125C_1v71 | 1 | -5.126, -0.761, 1.443, 4.443 | 174.723, 172.561, 173.358, 160.789 | 188.600, 191.600, 191.097, 194.117 |
| ss_125C_1v71 | 2 | -3.862, 1.753, 1.653, 0.456 | 175.973, 170.258, 169.161, 166.040 | 190.863, 189.885, 188.813, 189.217 |
| ss_125C_1v71 | 3, worst | 0.868, -6.008, -1.708, 6.848 | 163.482, 174.658, 178.914, 164.377 | 189.633, 189.485, 190.178, 188.850 |
| ff_n40C_1v89 | 1, worst | -3.079, 0.459, 0.209, 2.410 | 173.896, 170.108, 172.559, 164.868 | 111.420, 112.604, 112.629, 114.039 |
| ff_n40C_1v89 | 2 | -3.060, 1.675, 0.523, 0.862 | 175.092, 169.207, 170.697, 166.435 | 112.449, 111.884, 111.431, 111.848 |
| ff_n40C_1v89 | 3 | -1.531, -0.545, -0.835, 2.911 | 171.344, 170.067, 174.104, 165.916 | 111.384, 111.883, 112.199, 111.484 |

The divider delay that the model takes is pointer 0's delay of the worst sample (142.967, 189.633 and 111.420 ps).

The loop bench runs the phase fit on the nominal sample only, without mismatch (`fit_phases(corner)`). Its figures also came out the same before and after to the last bit.

| Corner | Pointer errors (ps) | Spacings (ps) | Delays to fb (ps) |
|---|---|---|---|
| tt_27C_1v80 | -2.739, 1.515, 0.038, 1.186 | 174.612, 168.881, 171.506, 166.432 | 142.891, 144.403, 143.278, 144.297 |
| ss_125C_1v71 | -3.199, 1.465, 0.710, 1.024 | 175.021, 169.603, 170.672, 166.135 | 188.706, 190.807, 189.152, 190.426 |
| ff_n40C_1v89 | -2.606, 1.523, 0.042, 1.041 | 174.486, 168.876, 171.357, 166.711 | 111.310, 112.207, 111.677, 112.449 |

## How far each figure may move

| Figure | Tolerance | Moved by | Reason |
|---|---|---|---|
| detector offset | 0.1 ps | +0.049, -0.036, -0.015 ps | a quarter of a DTC code at typical (0.43 ps) |
| window bound | 0.1 ps | +0.071, -0.086, -0.019 ps | the model needs the window resolved to about 0.2 ps (Model: the detector's window) |
| pointer errors, spacings, divider delay | 0.1 ps | 0 | a quarter of a DTC code at typical |
| worst seed | the same | 3, 3, 1 both times | the model takes that sample's spacings |

The offset is the middle of the last bracket and the window is its width, so any change to where the points land moves both, even on the same detector. Two searches whose brackets both hold the flip and are each at most 0.2 ps wide can put the middle up to 0.2 ps apart, so 0.1 ps is not guaranteed by construction. Here the moves stayed inside it at all three corners. The slowest resolution time only tells how close a point landed to the flip. The model does not use it.

Note that at ff_n40C_1v89 seeds 1 and 2 are only 0.019 ps apart in their largest error (3.079 against 3.060 ps). A change that moves pointer errors by a few hundredths of a ps can swap the worst sample there, which is one more reason the phase run's time steps were left alone.

## CPU time

CPU seconds move with the machine's load, so each corner was run before and after back to back (before at the parent commit, after at this change). The table also gives the simulated time points, which do not depend on the load.

| Corner | Load | Detector CPU (s) | Phases CPU, three samples (s) | Together (s) | Detector time points | Phase time points |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 5.5 to 6.3 | 82.0 to 69.5 | 72.3 to 69.0 | 154.3 to 138.5 | 39852 to 33201 | 15303 to 14988 |
| ss_125C_1v71 | 6.3 to 7.9 | 80.0 to 83.0 | 79.3 to 64.5 | 159.3 to 147.4 | 38896 to 37588 | 15303 to 14988 |
| ff_n40C_1v89 | 7.2 to 7.6 | 71.6 to 78.8 | 69.6 to 74.9 | 141.3 to 153.7 | 34533 to 33581 | 15306 to 14988 |

The load is the one-minute average on eight cores. The detector's saving is a whole run at tt_27C_1v80 (17 % of its time points). At ss_125C_1v71 the zoom's third fine run ended at 0.202 ps, just above the 0.2 ps that stops it, so a fourth fine run used up the coarse run saved. Everything else is the shorter ends of the runs, 2 to 3 % of the points, which is less than the spread of the CPU figures on this machine.

## Tried and dropped

The phase run was tried at other step limits on seed 3 at tt_27C_1v80. The 80-point run shows that the 40-point figures are themselves 0.15 ps (worst error) and 0.36 ps (divider delay) from a finer grid. Any change that moves the time steps under the edges therefore moves the figures by about that much, and all of these were dropped.

| Run | Worst error (ps) | Divider delay (ps) | CPU (s) |
|---|---|---|---|
| 40 points a cycle, as used | 4.144 | 142.967 | 26.9 |
| 30 points a cycle | 3.932 | 143.675 | 18.9 |
| 25 points a cycle | 3.876 | 143.788 | 15.4 |
| 20 points a cycle | 4.171 | 144.270 | 14.1 |
| 80 points a cycle | 3.996 | 142.610 | 40.3 |
| reset released at 2 ns in place of 4 ns | 3.999 | 143.037 | 22.1 |

Cubic interpolation of the crossings on the 40-point run moved the pointer errors by up to 0.10 ps, so it is not a way to a coarser grid either. A `.save` list of the seven nodes the fit reads ran in 26.6 s against 26.9 s, within the load's spread.

For the detector we tried letting the first check pass finish the zoom. The zoom stopped at 0.4 ps and the pass probed at 0.05 and 0.15 ps in place of 0.1 and 0.3 ps, which saves a fine run at every corner. On the tests' stand-in detector that holds its last decision, it missed a 0.2 ps hold completely at a flip of -28.76 ps (window 0.01 ps) and came under 1.5 times the hold in other cases, so it was dropped. Centres of -12, -13 and -14 ps for the coarse sweep failed the wide-window test for a 2 ps hold, and -10 ps passes it.

That wide-window test depends on where the zoom's points happen to fall. With the flip moved away from the test's -15.3 ps, the parent commit's fit also fails it, for example 0.69 ps for a 0.5 ps hold at -28.76 ps, and a 1 ps hold at -18.7 ps stops it with no flip in three coarse sweeps. The real detector has never shown a hold, so no figure here depends on it.

## The feedback load in the phase deck

The phase deck loads fb with the DTC's input inverter (inv_4 on vddq), but it never supplies vddq, so that inverter sits unpowered at 1.5 mV. We ran the three samples at each corner with vddq supplied through the package, placed after every other instance of the deck.

| Corner | Worst seed | Its pointer errors (ps) | Divider delay (ps) | As the deck stands |
|---|---|---|---|---|
| tt_27C_1v80 | 3 | -0.807, -2.418, -1.071, 4.295 | 150.456 | seed 3, 142.967 ps |
| ss_125C_1v71 | 3 | 0.970, -6.199, -1.772, 7.001 | 198.379 | seed 3, 189.633 ps |
| ff_n40C_1v89 | 2 | -3.157, 1.612, 0.556, 0.989 | 118.957 | seed 1, 111.420 ps |

The divider delay grows by 7.5 to 8.7 ps, the pointer errors move by up to 0.23 ps, and at ff_n40C_1v89 the worst sample becomes seed 2 (3.157 ps against seed 1's 3.054 ps). The runs take the same number of time steps as before, and their CPU times (20.6 to 28.1 s) lie within the spread of the unpowered runs on the same loaded machine (20.8 to 27.2 s). The supply must come after every other instance. Placed at the top of the deck it changes the order of the mismatch draws, and seed 3 at tt_27C_1v80 then gave another sample altogether (pointer errors of -4.836, 1.714, 2.011 and 1.112 ps). This fix moves the model's divider delay far beyond the tolerances above, so it is not part of this change.

## What is left

The detector and the three samples still need about 140 to 150 CPU seconds a corner here. The three phase runs alone take 65 to 75 s, and their time steps cannot move without moving the pointer errors by more than 0.1 ps. The detector's search runs about 30 precise cycles of 10 ns, warm-up cycles included, to narrow a 13 ps bracket to 0.2 ps and check it, and each cycle costs 2 to 2.5 s. Reaching 80 s would need one of these: a looser tolerance on the pointer errors (30 points a cycle moves them by 0.21 ps and saves about 30 %), fewer mismatch samples, or a detector search that places each edge from the decision before it inside one run.
