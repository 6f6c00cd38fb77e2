# cml_to_cmos: mirror fingers that did not average

## What was seen

The converter's edge offset came out at 2.63 ps sigma over 30 samples (converter bench, tt_27C_1v80), while the threshold sensitivities of its devices and the kit's matching constants predicted 1.8 ps. The largest gap was in the mirror, drawn as lvt W 4 um, L 0.35 um, m = 3.

## Cause

The kit's models draw the threshold mismatch once for each instance and scale it by 1 / sqrt(w l mult), where mult is a model parameter that stays 1. The instance's m multiplies the device in ngspice but draws no new samples, so three fingers with m = 3 mismatch exactly like one finger of W 4 um. The mirror devices had 9.2 mV of threshold sigma instead of 5.3 mV.

## Fix

The mirror devices are single lvt devices of W 12 um and the tail is one nfet of W 24 um, with the same total widths and junction areas for one finger. The sigma fell to 1.64 ps over 30 samples at the same current. Any other block whose matching matters should be checked for m > 1 in the same way, since a mismatch run will not show the averaging that the drawn fingers give.
