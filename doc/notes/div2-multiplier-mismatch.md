# div2_cml and cml_buffer: multi-finger devices read too much mismatch

## What was seen

Over 30 mismatch samples at tt_27C_1v80 the converter bench put two phases 4.5 ps sigma apart, of which the converters explained only 2.5 ps (1.80 ps a converter, times the square root of two). The rest was taken to come from div2_cml and the lane buffers, and it set the pedestal that the DTC would need.

## Cause

Every matched device of div2_cml and cml_buffer is drawn as unit fingers with m > 1 (the clock pairs m = 8, the input pairs m = 3, the hold pairs m = 3, the tails m = 24 and 40). The kit draws the threshold mismatch once for each instance and scales it by 1 / sqrt(w l mult), where mult is an instance parameter that defaults to 1. The instance's m multiplies the device's current and charge but draws no new samples. So an input pair of three 4 um fingers was simulated with the mismatch of a single 4 um finger, which is the square root of three too much. This is the opposite direction from what the pending list assumed for such blocks: the mismatch run reads pessimistic, not optimistic.

## Fix

Every device with m > 1 in the two cells now passes mult equal to its m. That gives each device the mismatch of its whole drawn area, as fingers of a common-centroid pair would have. The term only enters with MC_MM_SWITCH = 1, so the nominal sample does not move and every nominal figure of the div2, converter and phases benches stands (the phases bench's spacings before and after agree to 1 fs at tt_27C_1v80).

| Figure (converter bench, tt_27C_1v80, 30 samples, schematic) | m alone | mult = m |
|---|---|---|
| Edge offset of one converter, sigma | 1.80 ps | 1.80 ps |
| Difference of two phases, sigma, pooled over the six pairs | 4.51 ps | 3.77 ps |
| Same, worst pair | 5.41 ps | 4.86 ps |
| Latest phase against ph0, mean plus 3 sigma | 14.8 ps | 10.3 ps |

The converters' own figure does not move, because cml_to_cmos already draws its mirror, tail and pair as single wide devices (see the note on mirror fingers). Any other leaf that draws a matched pair as m > 1 (dtc, bbpd) still needs the same change before its mismatch run can be trusted.
