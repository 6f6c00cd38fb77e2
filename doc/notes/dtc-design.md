# DTC design

The DTC delays the rising edge of fb by a load that the code switches onto one inverter. A 12 um nfet driver pulls the node x down from vddd, and x carries 1023 unit loads in binary groups (bit i is 2^i units). The restoring stage (threshold near 0.93 V) turns the slow ramp on x back into a sharp edge, and two short paths give out_p (rising) and out_n (falling) within about 16 ps of each other. Only the rising edge of fb is timed. The falling edge recharges x through a 30 um PMOS, and the code changes on that edge, so x, the bottom plates and vddd have about 4 ns to settle before the next timed edge.

## Unit load

A unit is one 1 x 1 um cap_mim_m3_1 (2.6 fF) from x to its own bottom plate. When the bit is on, a 0.84 um nfet holds the bottom plate at ground and the unit loads x with the whole MIM. When the bit is off, the bottom plate floats during the timed edge, so the unit loads x only with the MIM in series with the bottom-plate junctions. Two series PMOS (gates ks and pre) precharge an off bottom plate to vddd while fb is low, so the plate never goes below ground when x falls.

The delay is linear in code to first order because every unit is the same and the driver's current depends only on the voltage of x. What bends it is anything that depends on the slope of x: the switch resistance (about 4 ps with the unit MIM), the restoring stage's own delay, which grows as its input slows, and any leftover from the previous cycle on x or vddd. We keep the switch small against the ramp time, keep the restoring stage's load to a minimum inverter, and damp the local supply.

## Local supply

The recharge takes up to 3 pC from vddd at each falling edge of fb. A 20 pF MOS decap in series with a 10 ohm poly resistor sits inside the cell and damps the package resonance, so vddd is settled to well under 1 mV at the next timed edge. The delay moves by about 0.4 % per 10 mV of vddd, so this matters more than anything else in the cell.

## Interface

| Port | Direction | Notes |
|---|---|---|
| in | input | fb from phase_select, rising edge timed, high for about 5 ns |
| k0 to k9 | input | code, LSB first, from standard cells on vddd, changed after the falling edge of in |
| out_p | output | delayed edge, rising |
| out_n | output | complement of out_p, falling, 8 to 16 ps before out_p (mismatch spreads this by 4 ps sigma) |
| vddd, vss | supply | |

The input is a 1 um / 2 um inverter. out_p and out_n swing full rail and each drives one small inverter input of the detector. Both outputs can pulse for about a nanosecond after a large code change, because the charge shared onto x can pull it below the restoring stage's threshold while fb is low. This is 5 ns away from the sampling edge of the detector and does not touch the next rising edge.

## Results

Figures are from the dtc bench (benches/dtc.sp with scripts/dtc_inl.py), schematic with estimated wire loads. The bench sweeps 79 codes in one transient: every code from 0 to 32, every multiple of 32 and the code below every multiple of 64. INL is the largest distance from the endpoint line between the pedestal code (the first code 10 ps above code 0) and the first code 174 ps above it. The bow is the sagitta of a quadratic fitted to the same residual, positive when the curve lies above the line.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Delay at code 0 (ps) | 444.3 | 588.4 | 330.7 |
| LSB (ps) | 0.388 | 0.628 | 0.199 |
| Range, code 0 to 1023 (ps) | 389.6 | 623.2 | 202.6 |
| Code that gives 174 ps above the pedestal | 475.5 | 293.5 | 937.0 |
| INL over 174 ps (ps) | 0.70 | 1.63 | 0.57 |
| Bow (ps) | 0.42 | 0.80 | -0.38 |
| Bits with the right weight | 9 | 8 | 9 |
| Power over codes 64 to 1023 (mW) | 0.71 | 0.79 | 0.64 |

Over 8 mismatch samples at tt_27C_1v80 the INL spans 0.40 to 0.74 ps, the bow 0.21 to 0.58 ps, the range 387 to 392 ps and the delay at code 0 438 to 447 ps. Six of the eight samples have only 8 bits in the weight window, all for bit 1. The bits row is not held under mismatch, but the margin is gone.

At ss_125C_1v71 the INL and the bit count miss their rows. Both come from the light bits 0 to 2, which leave a step of about 1 ps at each carry into bit 8 (see DTC: light low bits). The bow target of 0.7 ps is met at tt_27C_1v80 and ff_n40C_1v89 and missed at ss_125C_1v71.

The range at ff_n40C_1v89 only just clears 200 ps, and a code of about 937 is needed for 174 ps there, so the LMS has little room left above a full half period at the fast corner.

The dtc_fb bench runs the DTC at full code from the real divide-by-2, converters, mmd_tspc and phase_select at ss_125C_1v71, into the real detector. All 12 fb edges came out of the DTC, and the narrowest output pulse was 5.0 ns, because fb is held high until `mid`.
