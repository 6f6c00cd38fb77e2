# LMS on the DTC gain and phase offsets

The DTC code of a feedback edge is `p + G r / (I + F) + o_k`, where r is the edge's residue in half periods, k its phase, p the pedestal and o_k the offset of phase k (o_0 is 0). `lms_dtc` trims G and o1 to o3 from the detector's sign alone. It runs on the falling edge of clk_ref, the same edge that samples the decision, and it adapts only while `lms_enable` is high and the detector's balance holds (`balance_ok`), except while the sequencer calibrates G from its preset (below). It does not wait for the lock flag, because lock needs a cancelled residue, and with G far off that never comes.

| Register | Bits | Unit | Reset |
|---|---|---|---|
| G (`dtc_gain`) | 18 integer, 16 fraction inside | 1/4 code per reference period | 0, then `gain_preset` on `gain_load` |
| o1, o2, o3 (`dtc_offset1..3`) | 8, two's complement | code | 0 |

## Sign

Edge n leaves the counter early by r_n half periods, and the DTC delays it by `G r_n / (I + F)` codes. If G is low, the delay falls short by an amount that grows with r, so the delayed edge reaches the detector early when r is high and about on time when r is low. The decision `early` means that the feedback edge came first. So G must rise when an early decision comes with a high residue:

    G += s (r - mean of r) 2^(8 - mu)        s = +1 for early, -1 for late

For example, on 2N = 58.7 with G at a third of its value, an edge with r = 0.9 is short of about 100 ps of delay and comes early, while the mean of r is near 0.5, so G rises by 0.4 x 2^(8 - mu). An edge with r = 0.1 is nearly on time and goes either way with the loop's dither, so on average it adds nothing.

The offsets follow the same rule with the phase in place of the residue. An early edge on phase k means that phase is early against the others, so o_k rises.

## Data and pairing

G adapts on `r - mean of r`, not on r. The mean is a running average over about 256 decisions. Without it, any net drift of the loop's decisions would pass into G, because the data would always have the same sign. On an integer channel r is always 0 and there is nothing to learn, so G holds exactly while F = 0.

Each decision must be paired with the residue and phase of the edge it judged. frac_accumulator registers them (`edge_residue`, `edge_phase`) on the rising edge of fb that makes that edge, and they stay still for a whole fb period, so the falling edge of clk_ref half a period later reads the right pair. G and the offsets go the other way, into the fb domain, on fb's rising edge. G is scaled to codes per half period (`gain_half`) on the reference side first, so only one multiplier sits in the fb domain.

## Offsets

The common part of the four offsets can't be told from the loop's own phase, so it must never move. Every update has zero sum. Each phase keeps a share, a running mean over about 16 decisions of how often it was the phase judged. Every other phase moves one way by its share times the step, and the phase judged moves the other way by the sum of those moves. Four accumulators are kept, and o_k goes out as the difference between phase k and phase 0, rounded to a code.

The shares make the offsets learn only what tells the phases apart. An offset difference shows up in the decisions just after the pointer moves from one phase to another, before the loop has pulled its own phase across. While the pointer rests on one phase, the other shares decay to exactly zero and nothing moves, because there the decisions only follow the loop. Some examples:

| Channel | Pointer | Shares | Offsets |
|---|---|---|---|
| 2N = 58.7 | all four phases in turn | near 1/4 each | all adapt |
| 2N = 58 | k and k + 2 alternating | 1/2 for two, 0 for the others | their difference adapts, the other two hold |
| 2N = 60 | one phase | 1 for it, 0 for the others | all hold |
| 2N = 58 + 2^-12 | k and k + 2 alternating, shifting by one phase every 4096 edges | 1/2 and 1/2, then a short handover | the pair's difference adapts all the time, the pairs' offsets at each shift |
| 2N = 60 - 2^-7 | one phase for 128 edges, then the next | 1, with a handover of about 50 edges | adapt only in the handovers |

There is one more hold. On a channel such as 2N = 58.6667 every phase comes with a single residue, so an offset can take up a gain error and G would settle wrong. Each window of 256 decisions therefore notes whether any phase met residues in more than one eighth of their range, or whether all phases it met came with residues in the same eighth (as k and k + 2 do on 2N = 58 + 2^-12, where a gain error moves both alike). If neither holds, the offsets hold through the next window and G adapts alone. A change of F also starts a fresh window with the offsets held. Offsets learnt on an earlier channel are thus kept on such a channel. An update that would take any offset beyond 255 codes is skipped, so the sum stays zero.

## Step sizes

One field, `lms_mu`, sets both steps as a shift.

| Quantity | Step per decision |
|---|---|
| G | (r - mean of r) x 2^(8 - mu), in units of 1/4 code per reference period |
| o_j of every other phase | 4 x share_j x 2^-mu codes |
| o_k of the phase judged | the sum of the others' steps |

With all four phases in turn each share is near 1/4, so the phase judged moves by about 3 x 2^-mu codes and each other phase by 2^-mu.

Far from the right gain, G moves about 2^(6 - mu) units per decision, because the mean of |r - 1/2| is 1/4. At mu = 3 that is 8 units, so a start at three times the right value of 80000 (160000 units to go) takes about 20,000 decisions. Near the right value the steps shrink with the error. Note that three times the right gain does not fit in 18 bits at the fast corner, where G is near 194,000.

## Calibration from the preset

From the cycle G is loaded from GAIN_PRESET until the first lock after it (or until gain_hold is set), the sequencer drives `lms_calibrating`. G then adapts whatever the balance, with twice the step of the table above, and the offsets keep their balance gate. The reset preset can be three times the right G at the slow corner, and then the residue's error is too large for the normal gear to keep early and late in balance. On 59 - 2^-9 it repeats every two windows, so no window balances until G is close, and with the balance gate G would never start. The doubled step brought the slowest of the model bench's three bring-up channels at ss_125C_1v71 from 25,904 to 36,158 cycles over seven seeds down to 20,148 to 22,246 (Bring-up from the reset DTC gain).

## Results

The figures come from `tb/tb_lms_dtc.sv` (RTL in Icarus around a behavioural residue model, mu = 3). The model's DTC has 0.5 ps codes, so the right G is 80000, the four phases carry errors of 0, +2.0, -1.5 and +3.0 ps, and the loop dithers by 0.5 ps a decision with 1 ps of uniform noise. The right offsets are therefore -4, +3 and -6 codes. The gain error and offsets are averages over the last 2000 decisions.

| Start | Channel 2N | Within 3 % from decision | Gain error after the run | o1, o2, o3 |
|---|---|---|---|---|
| G/3 | 58.7 | 6283 | 0.113 % after 40,000 | -3.84, 3.19, -5.99 |
| 3G | 58.7 | 19599 | 0.128 % after 40,000 | -3.99, 2.91, -6.03 |
| G/3 | 59.3333 | 7158 | -0.095 % after 40,000 | -4.41, 2.74, -6.24 |
| 0.9G, offsets held | 58.6667 | 797 | 0.585 % after 20,000 | -3, 2, -6 (held) |
| G | 60 - 2^-7 | 0 | 0.172 % after 40,000 | -3.19, 2.70, -5.81 |
| G | 58 + 2^-12 | 0 | -0.106 % after 40,000 | -3.27, 1.00, -5.27 |

The near-integer rows are held to 2.5 codes, the others to 1 (1.5 on 58.6667). On 2N = 58 + 2^-12 the loop's period-2 limit cycle lines up with the alternating pair, so the sign update takes part of the 0.5 ps loop step into the pair's offset difference, and the offsets between the pairs are seen only at the shifts every 4096 edges. The same testbench checks that G holds exactly on 2N = 58 and 60, that only phases 0 and 2 have a share and adapt on 2N = 58, that nothing moves on 2N = 60 or without the balance or the enable, and that the sum of the four offset accumulators is zero after every decision. With the sign of the G update reversed, G runs to its clamps and the first three cases fail.

## Lock

The lock flag uses the same pairing. lock_detect sums s (r - 1/2) over its 256-cycle window, and `corr_ok` needs the sum within 1/16 of a decision on average (set) and clears beyond 1/8. With the DTC gain at zero the sum is near 1/4 of a decision, and a right gain leaves only noise of about 0.018. A failing correlation clears lock but leaves `balance_ok` alone, and the sequencer relocks only on a lost balance or the fine word at an end of its range. On an integer channel the correlation test counts as met.
