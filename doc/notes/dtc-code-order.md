# DTC: code order

In the loop the DTC code can jump by 900 from one edge to the next, while the dtc bench's own sweep steps up through its codes. So the bench now sweeps the same 38 codes a second time in a fixed shuffled order, after the supply-step edges. scripts/dtc_sequence.py draws the order with seed 8 and keeps a draw only if no code follows the code it follows in the ordered sweep, and it writes both sweeps into benches/dtc.sp. The largest jump is 893 codes (code 2 to 895).

The second sweep costs as much as the first, so it runs on the nominal sample only. The deck reads the kit's mismatch switch through `.csparam`, a mismatch sample stops after the supply step, and its dtc_random.txt says it was skipped. scripts/dtc_inl.py then prints only the ordered figures. A random table that is missing, garbled or short of an ordered code fails the run.

| Figure | Meaning |
|---|---|
| inl_ps, bow_ps | ordered sweep, the rows' figures |
| inl_random_ps, bow_random_ps, bits_random | the same figures of the random-order sweep, with its own window |
| order_gap_ps | largest difference between the two sweeps at one code, either sign |
| order_gap_code | the code where it lies |

## Results

From the dtc bench (schematic with both estimated groups, nominal sample).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| inl_ps | 1.05 | 0.75 | 0.75 |
| inl_random_ps | 1.25 | 0.81 | 1.47 |
| bow_ps | 0.37 | 0.36 | 0.35 |
| bow_random_ps | 0.31 | 0.51 | 0.60 |
| order_gap_ps | 0.48 | 0.41 | 0.62 |
| order_gap_code | 512 | 255 | 895 |
| bits_random | 10 | 10 | 9 |

Both orders meet the 1.5 ps row and the 0.7 ps bow target at every corner, but the random order leaves only 0.03 ps of the row at ff_n40C_1v89.

## Where the history comes from

At the fast corner the random sweep reads low after every large step up, by up to 0.62 ps, and the gap follows how far x is still below vddq when the timed edge starts. A copy of the ff_n40C_1v89 deck with x and vddq probed 50 ps before every timed edge shows x 1.51 mV low at code 895 reached from code 2, against 0.59 mV low at 895 reached from 832 in order. Over the 38 codes the gap is -0.64 ps per mV of that difference (correlation -0.97), which leaves 0.05 ps rms of the 0.22 ps rms gap unexplained. The ordered sweep has the same error at its carries. It reaches 512 from 511, where x stands 1.09 mV low, and so code 512 is the largest positive gap at typical and fast.

x is a marker here, though, and not shown to be the cause. A short deck at ff_n40C_1v89 that steps 832, 895, 2, 895, 64, 895 gives code 895 0.67 ps faster after code 2 than after 832. With the driver PMOS doubled to 60 um, the deficit of x after code 2 falls from 1.47 to 0.91 mV and the floating plates of bit 7 (the one bit off at 895) sit 21 mV apart between the two cases in place of 91 mV, yet the step is 0.72 ps. The driver gate and the restoring stage's output are within 0.05 mV of each other in both cases. Over the first 0.6 ns of the timed edge, though, vddq less vss averages 0.9 mV more after code 2 than after 832 in the same short deck, and at -0.35 ps/mV that accounts for about half of the step, so part of the history travels through the packaged supply and ground. The rest is not found yet, and no device other than the driver nfet changes size this round.

## CPU

The bench was near its 3-minute budget before, and the second sweep doubles the timed edges. A 12-cycle profile at ff_n40C_1v89 counts about 1,260 time points a cycle, of which 350 lie in the first 0.5 ns after the rising edge of fb and 530 after the falling edge (recharge, code change and precharge pulse), and only about 10 in each quiet 0.5 ns. So the cost is in the edges themselves, and only the tolerances could cut it. These are the attempts, all from the dtc bench (schematic, nominal sample at tt_27C_1v80 unless the row says otherwise).

| Attempt | CPU (s) | Effect on the delays |
|---|---|---|
| 1. Random-order sweep on the nominal sample only, tolerances as before (in place) | 293 and 308 at tt, 312 at ss, 309 at ff; 154 a mismatch sample on average (129 to 201) | none, two runs at tt agree to the last digit |
| 2. reltol 3e-4 in place of 1e-4 | 197 | up to 0.57 ps at one code (0.26 ps on average), INL 1.05 to 1.23 ps |
| 3. vntol 1e-5 and abstol 1e-10 added | 246 | up to 0.12 ps at one code (0.05 ps rms), random-order INL 1.25 to 1.13 ps |

We kept the tolerances of attempt 1. Attempt 3 moves single codes by half an LSB at the fast corner, where the random-order INL has 0.03 ps left, and it still takes over 4 minutes. The 11 runs that sign-off makes (three corners and eight samples) come to about 36 CPU minutes, against 31 before.
