# Phase offsets overshooting the handovers near 60

Once the spur search read from six bins up, the model's sweep at ss_125C_1v71 read -34.5 dBc on 2N = 60 - 2^-7 at 98 kHz, which is e f_ref / 8, against the row's -35. With 5 ps planted on phase 1 (R5), the offsets left 7.6, 2.2 and 6.8 ps on the three phases there, where 58 + 2^-7 left under 0.6 ps (model bench, extracted DTC fits, one run a corner).

## Cause

We traced the offsets and G every 256 cycles over 40,000 cycles of 60 - 2^-7 at that corner, from a start that had converged on 58.7 (model on the corner's block fits). They never settled. The offsets swung by about 10 codes (7 ps at 0.68 ps a code) and G by 1.2 %, with a period of two turns of the pointer, 1024 cycles, which is the 98 kHz tone. On 58 + 2^-7 the offsets swung by 8 codes in the same way, and the spur there read -39.7 dBc.

Near 60 the pointer rests on one phase for 1/e cycles and hands over to the next at the residue's wrap. Only the decisions right after a handover say anything about the offsets, and the share weighting gives them about 16 decisions there. At mu = 3 a full share moved an offset by half a code a decision, 0.34 ps at this corner, where the loop's proportional path moves the edge by about 0.07 ps a cycle (kp of 0.25 LSB at 85 kHz per LSB). The offsets therefore took up nearly all of each handover's jump, and because a handover moves both the phase judged and the phase left, the mode in which neighbouring phases alternate is corrected at about twice the jump. That mode overshot on every handover and flipped sign from one turn of the pointer to the next.

## Attempts

| Attempt | Offset step at full share, mu = 3 | 60 - 2^-7 at ss | 58 + 2^-7 at ss |
|---|---|---|---|
| 0 | 1/2 code | -34.2 dBc at 97.6 kHz, 0.96 ps rms | -39.7 dBc |
| 1 | 1/4 code | -42.7 dBc at 97.7 kHz, 0.42 ps rms | -51.9 dBc |
| 2 | 1/8 code | -54.8 dBc at 110.9 kHz, 0.36 ps rms | -52.6 dBc |
| 3 | 1/16 code | -55.5 dBc, 0.34 ps rms | -51.8 dBc |

Each row is 40,000 cycles from the start converged on 58.7, with the last 2^15 cycles read (model on the ss_125C_1v71 block fits, extracted DTC). At 1/8 code and below the offsets end within a code of the phases' own errors and hold there.

## Fix

The offsets now step 1/8 code a decision at full share and mu = 3, a quarter of before, so a handover's jump is shared with the loop's proportional path and not overshot. G's step is unchanged. The model bench on the same fits then gave at ss_125C_1v71 a worst sweep spur of -50.5 dBc, an R5 residual of 0.46 ps, a gain error of 0.39 % and 21,644 cycles from the reset gain; at tt_27C_1v80 -56.0 dBc, 0.49 ps, 0.31 % and 17,931 cycles; at ff_n40C_1v89 -41.2 dBc (the residue's tone at e f_ref on 59 + 2^-7, from the DTC's INL), 0.29 ps, 1.37 % and 1,074 cycles. The noisy sweep went from -29.2 to -38.7 dBc at ss and the jitter estimate from 1.22 to 0.98 ps there, because the swinging offsets had added to both.

The cost is the offsets' first convergence. On 58 + 2^-12, where the pairs' offsets are seen only at the switch every 4096 edges, tb_lms_dtc found them 2.3 codes off after 80,000 cycles from zero and within 0.7 after 160,000, where the larger step came within 2.5 in 40,000. Its case now runs 160,000 cycles, with the same 2.5-code tolerance. A channel change keeps the offsets, so this time is spent once after reset.
