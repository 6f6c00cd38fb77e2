# Bring-up from the reset DTC gain

Following the datasheet's bring-up from the reset GAIN_PRESET (160000 quarter codes) on 2N = 58 + 2^-7, the loop neither calibrated nor locked at typical or at ss_125C_1v71. The sequencer ran BAND, FREQ and PHASE, spent two windows in NORMAL, lost the balance and relocked, four times over, and ended in FAILED with cal_fail about 18,200 cycles after the enable. G had moved from 160000 to 159942. The right G there is about 91,100 quarter codes at typical and 50,700 at the slow corner, so the reset value is 75 % and 216 % high. 60 - 2^-7 and 59 - 2^-9 did the same. At ff_n40C_1v89, where the reset value is within 4 %, every channel converged.

The model bench had not seen it, because its LMS rows ran `pll_top` alone, started in lock, with no sequencer to relock, and its bring-up cases converged G from reset only on 58.7, whose residue moves fast.

## Cause

A G this far off leaves a residue sawtooth of tens of picoseconds at the detector. The high gear follows it, so PHASE balances and ends. The normal gear can't: after the gear switch the loop slewed with one sign for hundreds of cycles, and a window failed its balance. The relock then kept the LMS off through another band search and phase acquisition, so four tries moved G by almost nothing. On 59 - 2^-9 the sawtooth repeats every 512 cycles, two windows, so no window can balance while G is far off, and the LMS, which adapted only while the balance held, never ran at all.

## Fix

The sequencer now knows when G is calibrating: from the cycle G is loaded from GAIN_PRESET until the first lock after it, unless gain_hold is set. While it calibrates:

- a lost balance in NORMAL does not relock (the fine word at an end of its range still does, and CAL_WINDOWS still ends a calibration that never locks in FAILED),
- `lms_calibrating` lets G adapt without the balance and with twice its step (the offsets keep their balance gate),
- the lock flag must be seen at 16 window ends in a row, 4096 cycles, before LOCKED.

The step is doubled because at the slow corner the slowest of the three channels took 25,904 to 36,158 cycles over seven seeds at the normal step, close to the 40,000 allowed, and 20,148 to 22,246 at twice the step. The 16 windows are there because with four, 58 + 2^-11 set the flag at typical with G 72 % high and lost it at the next wrap of its residue, 2048 cycles later, and 60 - 2^-10 at the slow corner lost it once at a phase handover.

A held G is unaffected, so the lock times of the bring-up code with G held and everything after the first lock behave as before.

## Runs

Each run below is the bring-up cases from the reset gain alone, in Icarus, on the block fits of a model bench run at each corner (model, DTC extracted), G read every cycle to 40,000 cycles after the enable. Cycles are counted from the C code's enable until G stays within 3 %, and the error is the mean of the last 4096 cycles.

| 2N | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| 58 + 2^-7 | 9,601, +0.48 % | 14,280, -0.44 % | 4,791, +0.68 % |
| 60 - 2^-7 | 9,909, -0.08 % | 15,646, -0.03 % | 4,653, -0.83 % |
| 59 - 2^-9 | 11,057, +0.05 % | 21,298, -0.04 % | 5,939, -0.88 % |
| 57.6 | 12,683, -0.21 % | 14,985, +0.29 % | 4,236, -0.25 % |
| 59.25 | 8,715, -0.20 % | 11,056, -0.11 % | 4,708, -0.57 % |
| 58.6667 | 9,168, -0.13 % | 12,186, +2.45 % | not within 3 %, -3.38 % |
| 58 + 2^-10 | 19,245, +0.75 % | 25,444, -0.90 % | 4,939, +0.41 % |
| 60 - 2^-10 | 22,334, +0.28 % | 21,305, -0.15 % | 6,686, -0.63 % |
| 58 + 2^-11 | not within 3 %, +3.47 % | 30,527, +0.34 % | 7,996, -0.80 % |
| 58 + 2^-12 | not within 3 %, +11.63 % | not within 3 %, +11.45 % | 14,125, -1.74 % |

Every run locked and held to its end. Closer to an integer the residue moves too slowly for G to be learnt quickly, and on 58 + 2^-12 the flag came only at 39,337 and 43,689 cycles. On 58.6667 at the fast corner G settles where the phase errors cancel, as the LMS note describes for thirds. So a PHY that starts from the reset gain should calibrate on a channel that spreads the residue, at least 2^-10 from an integer or half, and carry G to a channel closer than that with gain_hold set. The model bench judges the three channels of the first rows in lms_cycles and dtc_gain_error_pct.
