# DTC design

The DTC delays the rising edge of fb by a load that the code switches onto one inverter. A 7 um nfet driver pulls the node x down from vddq, and x carries 1023 identical unit loads in binary groups (bit i is exactly 2^i units). A restoring stage (threshold near 0.93 V) turns the slow ramp on x back into a sharp edge, and two short paths give out_p (rising) and out_n (falling) within about 17 ps of each other. Only the rising edge of fb is timed. The falling edge recharges x through a 60 um PMOS, and the code changes just after that edge, so x, the bottom plates and vddq have the rest of the low phase to settle before the next timed edge.

## Unit load

A unit is one 1 x 1 um cap_mim_m3_1 (2.6 fF) from x to its own bottom plate, a 0.84 um nfet that holds the bottom plate at ground while the bit is on, and its own pair of 0.42 um series PMOS (gates ks and pre) that charges the bottom plate to vddd while the bit is off. When the bit is on, the unit loads x with the whole MIM. When it is off, the bottom plate floats during the timed edge, so the unit loads x only with the MIM in series with the bottom-plate junctions, and the plate never goes below ground when x falls.

Anything else on the bottom plate makes an off unit heavier and shrinks the step, so the schematic carries the drawn plate edge and the bit's met2 buses as an estimated group, 0.20 to 0.68 fF a unit (see DTC: range short at the fast corner).

Every unit of every bit has exactly the same parts, so the load step of bit i is 2^i unit steps at every corner. An earlier cut shared one precharge pair between eight units of the large bits and gave bits 0 to 3 a whole pair each, which left the small bits light (see DTC: light low bits). The control buffers that drive ks are not on the bottom plate, so they are only scaled to settle every ks node well inside the precharge pulse.

The delay is linear in code to first order because every unit is the same and the driver's current depends only on the voltage of x. What bends it is anything that depends on the slope of x: the switch resistance (about 4 ps with the unit MIM), the restoring stage's own delay, which grows as its input slows, and any leftover from the previous cycle on x or vddd. The restoring stage is a 4 um / 20 um inverter, strong against its own small load, so that its delay grows only a little with the slope of x. In a short deck with the bench's stimulus at ss_125C_1v71, the delay at code 512 sat 8.5 ps above the line from code 0 to 1023 with the 1 um / 5 um stage of the earlier cut, and 4.3 ps above it with the present stage.

## Precharge pulse

The precharge is a pulse that starts when in falls and ends well before the next rising edge. pre is the NAND of a (in inverted) and a delayed copy of in, taken from a node f that rises at once with in and falls slowly through a res_high_po and a 3 x 3 um MIM. pre is low (precharge on) from about 0.2 ns to 1.3 ns after in falls at ff_n40C_1v89 and from about 0.4 ns to 2.4 ns at ss_125C_1v71. The code-to-fb timing this needs is given under Interface.

When the precharge PMOS turn off, their gate overlap and channel charge kick every off bottom plate up by about 60 mV at ss_125C_1v71, and x with them. Releasing pre in the middle of the low phase lets the driver PMOS pull x back to vddd long before the timed edge, and it keeps the switching current of pre (1023 gates, 1.3 pF with the drawn wiring) away from the timed edge. Releasing pre together with the rising edge of in, as the earlier cuts did, put that kick onto x just as it started to fall (see DTC: precharge kick at the timed edge).

## Local supply

The recharge takes up to 3 pC from vddq at each falling edge of fb. A 20 pF MOS decap in series with a 58 ohm poly resistor sits inside the cell and damps the package resonance. It had 10 ohm until the drawn layout showed vddq still ringing by up to 4 mV at the next timed edge at ff_n40C_1v89, by an amount that depended on the last code step (DTC: code order). The delay moves by about 0.08 % per mV of vddq (-0.46 ps/mV at the top of the window at typical), so this matters more than anything else in the cell.

## Interface

| Port | Direction | Notes |
|---|---|---|
| in | input | fb from phase_select, rising edge timed, high for about 5 ns |
| k0 to k9 | input | code, LSB first, from the logic's standard cells, changed after the falling edge of in |
| out_p | output | delayed edge, rising |
| out_n | output | complement of out_p, falling, 9 to 17 ps before out_p at the three corners |
| vddq, vss | supply | quiet pin shared with the detector and the reference buffer |

The input is a 1 um / 2 um inverter. out_p and out_n swing full rail and each drives one small inverter input of the detector.

The code must be stable 0.8 ns after the falling edge of in, because the precharge pulse ends 1.3 ns after that edge at ff_n40C_1v89, and a bit that turns off needs about 0.25 ns for its ks node and 0.2 ns for its bottom plate before then. The bench changes the code 0.3 ns after the edge. A bit turned off at any other time keeps its bottom plate at ground until the next falling edge of in, so the first rising edge after such a change comes out much as if the bit were still on. In the loop the code is registered on the falling edge of fb, so this only matters for a code loaded in reset while fb is idle. A bit turned on is grounded at once and needs no pulse.

Both outputs can pulse for about a nanosecond after a large code change, because the charge shared onto x can pull it below the restoring stage's threshold while fb is low. This is 5 ns away from the sampling edge of the detector and does not touch the next rising edge.

## Results

Figures are from the dtc bench (benches/dtc.sp with scripts/dtc_inl.py), schematic with the estimated wire and bottom-plate loads and the 8 um driver that preceded the layout, nominal sample. The figures of the 7 um driver, on the schematic without wiring and on the extraction, are in the README's table and in DTC: range short at the fast corner. The bench sweeps 38 codes in order and then the same codes in a fixed random order (scripts/dtc_sequence.py writes the stimulus): every bit weight, 28 for the pedestal at typical, every multiple of 64 up to 896 with the code below it, 928 and 1023. INL is the largest distance from the endpoint line between the pedestal code (the first code 10 ps above code 0) and the first code 174 ps above it. The bow is the sagitta of a quadratic fitted to the same residual, positive when the curve lies above the line. The random-order figures are in DTC: code order.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Delay at code 0 (ps) | 568.5 | 760.1 | 403.3 |
| LSB (ps) | 0.447 | 0.743 | 0.230 |
| Range, code 0 to 1023 (ps) | 453.2 | 754.6 | 233.7 |
| Code that gives 174 ps above the pedestal | 416.6 | 250.0 | 820.3 |
| INL over 174 ps (ps) | 1.05 | 0.75 | 0.75 |
| Bow (ps) | 0.37 | 0.36 | 0.35 |
| Bits with the right weight | 10 | 10 | 10 |
| Power over the ordered sweep (mW) | 0.89 | 0.94 | 0.87 |

Over 8 mismatch samples at tt_27C_1v80 the INL spans 0.99 to 1.16 ps, the bow 0.30 to 0.44 ps, the range 449 to 460 ps and the delay at code 0 565 to 580 ps, and every sample has all 10 bits in the weight window. The skew between the outputs spans -19 to -6 ps over the samples and codes, so out_n comes first in every one of them.

A short deck at ss_125C_1v71 steps through codes 0 to 4 and every 2^n - 1 and 2^n. There x is within 0.05 mV of vddd 0.1 ns before every timed edge, except after the jump from code 512 to 1023, where it is still 0.5 mV low, which is worth about 0.5 ps at that code. The bench now reaches code 1023 from 928, so up to about 0.5 ps of this can show at code 1023 at the slow corner, which only touches the range.

At ff_n40C_1v89 the LSB is 0.23 ps, and the bench holds a repeated delay to about 0.1 ps, so the weight of bit 0 there is near what the bench can resolve.

The window of 174 ps covers codes 63 to 820 at ff_n40C_1v89, most of the range, so the bow there is the curvature of nearly the whole range. It is 0.35 ps, well under the 0.7 ps target.

The dtc_fb bench runs the DTC at full code from the real divide-by-2, converters, mmd_tspc and phase_select at ss_125C_1v71, into the real detector. With the 8 um driver and the estimated bottom-plate load it passes all 12 fb edges, and the narrowest output pulse is 4.61 ns (5.0 ns on an earlier cut). It has not been rerun with the 7 um driver that the drawn layout needed.
