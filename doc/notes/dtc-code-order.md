# DTC: code order

In the loop the DTC code can jump by 900 from one edge to the next, while the dtc bench's own sweep steps up through its codes. So the bench now sweeps the same 38 codes a second time in a fixed shuffled order, after the supply-step edges. scripts/dtc_sequence.py draws the order with seed 8 and keeps a draw only if no code follows the code it follows in the ordered sweep, and it writes both sweeps into benches/dtc.sp. The largest jump is 893 codes (code 2 to 895).

The second sweep costs as much as the first, so it runs on the nominal sample only. The deck reads the kit's mismatch switch through `.csparam`, a mismatch sample runs the ordered sweep only up to code 576, which holds the 174 ps window at typical, and its dtc_random.txt says the second sweep was skipped. scripts/dtc_inl.py then prints only the INL and the bits, and fails a sample whose window has not closed by code 576 (DTC bench: CPU). A random table that is missing, garbled or short of an ordered code fails the run.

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

## On the drawn layout

On the merged extraction of the first drawing the random order was much worse than on the schematic: an INL of 0.78, 0.75 and 2.29 ps at tt, ss and ff, with one code up to 1.28, 2.81 and 2.28 ps away from its place in the ordered sweep (dtc bench in signoff/dtc.toml, clean-clone run). The drawing puts 1.3 pF on pre, where the precharge driver was sized for 0.7 pF, so a slow pre was the first suspect. It is not the cause. The history travels through the packaged supply at the fast corner and through x, still recharging at the timed edge, at the slow corner.

We looked at it with a short deck: the dtc bench's supplies, package, code buffers and loads, the merged extraction, and the codes 832, 895, 2, 895, 64, 895, 1023, 0, 1023, 511, 512, 0, 512, 2, 1023 after two cycles at code 0. Its figure is the spread, the largest difference between the delays of one code reached from different codes. On the first drawing at ff_n40C_1v89 the spread is 1.46 ps (code 895) and code 1023 comes 1.26 ps later after 895 than after 0 or 2, so the short deck shows the same history as the bench.

At ff_n40C_1v89 pre falls in 0.72 to 0.90 ns (10 to 90 %), stays low for 1.5 to 2.0 ns at half swing and rises in 1.5 to 1.7 ns, all of it finished well before the timed edge. The off bits' bottom plates are not short of vddq when the edge starts. They stand 25 to 64 mV above it, lifted by the turn-off of the precharge PMOS, and by an amount that depends on the previous code. That does not move the delay: with the package replaced by ideal supplies in the same deck (a test only, never a bench), the plates still differ by 11 mV between predecessors, but the spread falls to 0.08 ps. Codes 511 and 512 then lie 0.28 ps apart, so the coupling between neighbouring rows' bottom plates does not carry the history either. With the package in place, vddq less vss rings at about 500 MHz after each recharge and is still up to 4 mV off at the next timed edge, with an amplitude and phase set by the last code step.

At ss_125C_1v71 the spread is 5.13 ps (code 1023), and vddq is settled there. x is still recharging at the timed edge: 4.8 mV below vddq 50 ps before the edge after the step from 0 to 1023, against 0.0 mV after 895. At full code x carries 3.3 pF on the drawn layout, and the 30 um driver PMOS needs most of the 5 ns low phase to bring it back. pre is also still rising at the timed edge at ss for low codes, but by the same amount after every predecessor.

### Attempts

The first table is the short deck, the second the dtc bench (`signoff sim`, nominal sample, extracted). In attempts 1 to 4 the devices were changed by hand in the merged netlist of the first drawing (m of the existing fingers, wiring unchanged), and the last row is the redrawn layout, extracted again.

| Attempt | Change | Spread at ff (ps) | Spread at ss (ps) |
|---|---|---|---|
| first drawing | | 1.46 | 5.13 |
| 1 | precharge driver doubled (xpfn 12 um, xpfp 24 um, xpmn 4 um, xpmp 8 um) | 1.76 | 5.13 (with attempt 2) |
| 2 | damping resistor of the local decap at 5, 20, 29, 38, 58 and 115 ohm in place of 10 | 3.03, 0.54, 0.36, 0.32, 0.16, 0.15 | 4.90 at 58 ohm |
| 3 | attempt 2 at 58 ohm and the driver PMOS at 60 um | | 0.19 |

Attempt 1 makes pre's edges twice as fast (fall 0.34 to 0.46 ns, rise 0.75 to 0.94 ns) and the history worse, because the larger kick at the end of the pulse lifts the plates further. It was dropped. Without the decap at all the spread at ff is 0.26 ps, so the local decap at 10 ohm was what kept the ring going, and 58 ohm is near the best of the sweep.

| dtc bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| first drawing: inl_ps, inl_random_ps, order_gap_ps | 0.60, 0.78, 1.28 | 0.68, 0.75, 2.81 | 1.37, 2.29, 2.28 |
| first drawing: bow_ps, range_ps, delay0_ps | | | 0.98, 242.9, 710.2 |
| 2 (58 ohm): inl_ps, inl_random_ps, order_gap_ps | | | 1.32, 1.32, 0.32 |
| 2: bow_ps, range_ps, delay0_ps | | | 1.20, 243.5, 710.7 |
| 3: inl_ps, inl_random_ps, order_gap_ps | 0.63, 0.55, 0.17 | 0.65, 0.60, 0.14 | 1.30, 1.23, 0.14 |
| 3: bow_ps, range_ps, delay0_ps | 0.34, 442.5, 1020.4 | 0.37, 791.4, 1400.5 | 1.21, 243.9, 764.3 |
| 4 (3 and the driver gate's inverter doubled): inl_ps, inl_random_ps, order_gap_ps | 0.55, 0.56, 0.14 | 0.60, 0.65, 0.16 | 1.30, 1.33, 0.18 |
| 4: bow_ps, range_ps, delay0_ps | 0.32, 442.0, 986.8 | 0.29, 791.2, 1368.0 | 1.19, 243.6, 731.0 |
| redrawn (attempt 4): inl_ps, inl_random_ps, order_gap_ps | 0.57, 0.60, 0.28 | 0.59, 0.68, 0.19 | 1.40, 1.24, 0.16 |
| redrawn: bow_ps, range_ps, bits, delay0_ps | 0.36, 442.0, 10, 996.1 | 0.27, 791.3, 9, 1379.8 | 1.20, 243.5, 10, 738.6 |

The larger driver PMOS loads the driver gate and fights the driver nfet for longer at the start of the timed edge, so the delay at code 0 grew, from 710 to 764 ps at ff_n40C_1v89. Doubling the inverter that drives g (xidn 6 um, xidp 12 um) takes it back to 731 ps and leaves the linearity as it was, so the design keeps attempt 4. On the redrawn layout every corner meets the 1.5 ps row in both orders, and no code is more than 0.28 ps from its place in the ordered sweep. The range at ff_n40C_1v89 is 7.8 % above the 225.8 ps that the 53-code pedestal, the 174 ps window and the offsets need at its LSB of 0.2386 ps. The bow there rose from 0.98 to 1.20 ps with the damping, above the plan's 0.7 ps, and it now sets the INL of 1.40 ps. In the ordered sweep the first drawing had a step of 2.3 ps between codes 511 and 512 on top of the bow, which the ring put there, and now both codes lie 1.10 ps above the line.

A fifth attempt went after the bow. With the driver gate's inverter at 12 and 24 um and the inverter before it doubled, by hand in the redrawn extraction, the dtc bench at ff_n40C_1v89 gave a bow of 1.15 ps, an INL of 1.29 ps (1.27 ps in random order) and 9 bits, with the delay at code 0 at 716.6 ps. The ramp of g therefore accounts for little of the bow, and the drawn sizes stay.

## CPU

The bench was near its 3-minute budget before, and the second sweep doubles the timed edges. A 12-cycle profile at ff_n40C_1v89 counts about 1,260 time points a cycle, of which 350 lie in the first 0.5 ns after the rising edge of fb and 530 after the falling edge (recharge, code change and precharge pulse), and only about 10 in each quiet 0.5 ns. So the cost is in the edges themselves, and only the tolerances could cut it. These are the attempts, all from the dtc bench (schematic, nominal sample at tt_27C_1v80 unless the row says otherwise).

| Attempt | CPU (s) | Effect on the delays |
|---|---|---|
| 1. Random-order sweep on the nominal sample only, tolerances as before (in place) | 293 and 308 at tt, 312 at ss, 309 at ff; 154 a mismatch sample on average (129 to 201) | none, two runs at tt agree to the last digit |
| 2. reltol 3e-4 in place of 1e-4 | 197 | up to 0.57 ps at one code (0.26 ps on average), INL 1.05 to 1.23 ps |
| 3. vntol 1e-5 and abstol 1e-10 added | 246 | up to 0.12 ps at one code (0.05 ps rms), random-order INL 1.25 to 1.13 ps |

We kept the tolerances of attempt 1. Attempt 3 moves single codes by half an LSB at the fast corner, where the random-order INL has 0.03 ps left, and it still takes over 4 minutes. The 11 runs that sign-off makes (three corners and eight samples) come to about 36 CPU minutes, against 31 before.
