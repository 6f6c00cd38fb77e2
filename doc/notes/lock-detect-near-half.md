# Lock flag dropping near a half

Once the spur sweep held channels within 2^-12 of every half, the model showed the lock flag dropping on settled channels. With the nominal parameters, 57.5 - 2^-12 and 58.5 - 2^-12 held the flag for 95.3 and 96.1 % of their windows and 57.5 + 2^-12 for 96.1 %, while the gain sat within 0.03 % of its ideal (`python3 scripts/model_bench.py --nominal`, model).

## Cause

A trace of the lock detector's flags on 57.5 - 2^-12 and 58.5 - 2^-12 (model, nominal parameters, 40,000 cycles each) showed balance_ok set all the time and corr_ok clearing for single windows, 2048 cycles apart. Near a half, r takes two values in turn, about d and d + 1/2, and d moves by 2^-12 a cycle. The DTC's INL differs between the two codes, by up to its bow, so the timing error alternates from cycle to cycle. Where that difference is near the bang-bang dither, the sign follows the alternation, and the sum of the sign times (r - 1/2) passes the outer band. Within one window a gain error and this INL look the same, because r sits in two narrow clusters, and the closer 2N is to the half the longer d stays where the INL differs.

## Attempts

| Attempt | Change | Least lock share, nominal | Least lock share, ff_n40C_1v89 |
|---|---|---|---|
| 0 | the detector as it was | 0.953 | 0.875 |
| 1 | corr_ok clears only after two windows in a row outside the outer band | 1.000 | 0.875 |
| 2 | lock needs the correlation to set, and once set clears only on a lost balance or the fine word at an end | 1.000 | 1.000 |

The ff figures come from the model on that corner's block fits with the extracted DTC, whose bow is 1.2 ps. There the INL held the correlation outside for runs of windows on 57.5, 58.5 and 59.5 + 2^-12, so attempt 1 was not enough.

## Fix

Attempt 2 is kept. The flag still needs a small correlation to set, so a DTC that cancels nothing never locks (the settling run with the gain forced to zero or half, and the tb_lock_detect case started without lock). Once set, a failing correlation clears corr_ok, which software reads in STATUS, but not lock, and the sequencer relocks only on a lost balance or the fine word at an end, as before. tb_lock_detect checks both: a locked detector keeps lock and drops corr_ok when the sign follows r - 1/2, and an unlocked one never sets lock on it.
