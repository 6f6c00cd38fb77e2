# DTC bench: CPU

CI runs the dtc bench 17 times. The main configuration runs it at the three corners and on eight mismatch samples at typical, and signoff/dtc.toml runs it at the three corners and again under the layout fault dtc_layout_unit. One reference cycle of the deck costs about 2.3 CPU seconds on these machines. It takes about 1,200 time points, a quarter of them rejected, and two thirds of the time goes into loading the devices. Nearly all the points sit on the edges, so a run costs what its cycles cost. The tolerances stay as they are, chgtol 1e-15 included (DTC: the first step from code 0 at the fast corner).

## What a run measures

| Run | Cycles before | Cycles now | Measured |
|---|---|---|---|
| Nominal, both configurations | 81 | 80.4 | ordered sweep (38 codes), supply step, random-order sweep (38 codes) |
| Mismatch sample, main configuration | 43 | 27.4 | ordered sweep up to code 576 (26 codes) |

Both start with two cycles at code 0 that are not measured.

A sample needs only inl_ps, for dtc_inl_mismatch. At typical, the only corner that samples run at, the 174 ps window ends near code 425 (code_174 is 417 and 440 on samples 1 and 2), so the codes above 576 never enter it. Up to code 576 a sample sees the same stimulus as the nominal run, and its delays, INL, bits and window come out the same to the last digit. A sample prints no range_ps, supply_ps_per_mv, power_mw or random-order figures. scripts/dtc_inl.py fails a sample whose window has not closed by code 576, so a slow die can't pass on a shorter window.

A run knows that it is a sample from MC_MM_SWITCH in the corner's header, which is 1 on a sample and 0 on the nominal run. The deck reads it through `.csparam`, and scripts/dtc_bench.py reads it from $SIGNOFF_HEADER. SIGNOFF_SEED is empty on the nominal run and 1, 2 and so on for the samples, but the nominal header holds `.option seed=1` just as sample 1's does, so we rely on the switch that turns the kit's mismatch on and not on the seed.

Three smaller changes apply to every run:

- The deck saves only the five vectors that its measures read (v(fb), v(d_p), v(d_n), v(vddq_pin) and i(vsup)).
- The nominal run ends at 805 ns, 4 ns after the last timed edge and before fb falls again.
- The model's DTC fit runs after the deck in the bench's own process, where it ran in a worker beside the deck before. Its CPU is the same, but a nominal run's wall time is now the deck's and the fit's together.

## Results

Every run is `signoff sim CONFIG dtc --corner C -j 1`, with `--samples 0`, or `--samples 2` in the main configuration at typical. All of them simulate the merged extraction of the drawn DTC. The main configuration takes the kit cells from the kit's SPICE, and signoff/dtc.toml from their extracted layouts. The before runs used the files of 4236adb and ran alternately with the after runs on the shared 8-core machine, whose load average stood between 3 and 8 throughout.

| Run | tt_27C_1v80 before | tt_27C_1v80 after | ss_125C_1v71 before | ss_125C_1v71 after | ff_n40C_1v89 before | ff_n40C_1v89 after |
|---|---|---|---|---|---|---|
| main, nominal: deck (s) | 210.1 | 182.2 | 171.1 | 174.1 | 189.8 | 161.1 |
| main, nominal: fit (s) | 101.8 | 81.2 | 90.6 | 88.7 | 112.7 | 114.1 |
| main, nominal: cpu_s | 312.3 | 263.7 | 262.0 | 263.1 | 302.8 | 275.5 |
| main, samples 1 and 2: cpu_s | 118.3, 104.9 | 71.0, 77.9 | | | | |
| signoff/dtc.toml: cpu_s | 181.4 | 174.4 | 175.4 | 172.3 | 181.3 | 183.9 |

The fit's code did not change, so the spread of its CPU (81 to 102 s at typical) shows how far the load alone moves a figure. Against that, saving fewer vectors and the shorter tail take little off a nominal run, and the gain is in the samples, 36 % each.

Every figure came out the same before and after, to the printed digit, and the delay, supply and random-order tables matched line by line at every corner and on both samples.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| main: inl_ps, range_ps, bits | 0.6123, 442.17, 10 | 0.6031, 791.73, 10 | 1.2997, 243.67, 9 |
| main: inl_random_ps, bits_random | 0.6214, 10 | 0.5843, 10 | 1.2670, 10 |
| main: order_gap_ps at order_gap_code | 0.16 at 895 | 0.14 at 512 | 0.173 at 896 |
| main: dtc_fit_gap_ps at dtc_fit_gap_code | 0.0683 at 448 | 0.0905 at 64 | 0.1381 at 768 |
| main, samples 1 and 2: inl_ps | 0.5640, 0.5759 | | |
| signoff/dtc.toml: inl_ps, range_ps, bits | 0.6223, 442.21, 10 | 0.6231, 791.66, 10 | 1.2867, 243.64, 10 |
| signoff/dtc.toml: inl_random_ps, order_gap_ps | 0.5914, 0.17 | 0.5870, 0.09 | 1.2707, 0.142 |

The fault's runs simulate the same deck on the faulted layout, so we take their CPU as that of signoff/dtc.toml's own runs. Summed that way over the 17 runs, with each sample at the mean of samples 1 and 2, the bench took 47.4 CPU minutes before and 41.0 after, against the plan's 30.

## Tried and dropped

KLU in place of ngspice's default sparse solver (`.options klu`) took 20 to 35 % off every deck. The nominal deck took 129.1 s at typical and 131.7 s at ff_n40C_1v89, the samples 47.0 and 49.4 s, and signoff/dtc.toml's runs 138.5 and 143.7 s, which would bring the 17 runs to about 31.5 minutes (with ss_125C_1v71 taken at the same ratio, since it was not run with KLU). The solver moves single delays by up to 0.03 ps against the sparse solver (0.006 to 0.012 ps rms), which is the bench's own step scatter and not a change in the circuit, but it moves the figures by as much as they are allowed to move or more:

| Figure | Sparse | KLU |
|---|---|---|
| main, tt_27C_1v80: inl_ps, inl_random_ps, order_gap_ps | 0.6123, 0.6214, 0.16 | 0.6284, 0.6253, 0.15 |
| main, tt_27C_1v80, sample 1: inl_ps | 0.5640 | 0.5866 |
| main, ff_n40C_1v89: inl_ps, inl_random_ps, bits | 1.2997, 1.2670, 9 | 1.3087, 1.2693, 9 |
| signoff/dtc.toml, tt_27C_1v80: inl_ps | 0.6223 | 0.6362 |
| signoff/dtc.toml, ff_n40C_1v89: inl_ps | 1.2867 | 1.2913 |

Sample 1 moved by 0.023 ps, beyond the 0.02 ps that the INL may move, so the deck keeps the sparse solver.

The random-order sweep of signoff/dtc.toml's runs stays. It is about 38 of their 80 cycles, so it costs about 80 s in each of the six runs there, the fault's included (an estimate from the cycle count), and those runs judge only inl_ps.
