# Registers and start-up

The product's digital top, `pll_digital`, holds the register block (`regs`), the sequencer, the band search and the loop core (`pll_top`). Software talks to it over APB on `pclk`. Everything that acts on the loop runs on the inverted reference, and the divider control inside `pll_top` runs on fb.

## Register map

Every register is 32 bits wide, and unused bits read as 0. Every register resets to the value given.

| Address | Name | Access | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0 enable, 1 lms_enable, 2 gain_hold, 6:3 lms_mu | 0x18 | see below |
| 0x04 | CHANNEL | rw | 25:20 I, 19:0 F | 58.0 | channel word 2N = I + F, F in units of 2^-20 |
| 0x08 | KP_HIGH | rw | 23:0 | 589824 | proportional gain of the high gear, 2^-16 fine LSB a decision |
| 0x0C | KI_HIGH | rw | 23:0 | 4096 | integral gain of the high gear |
| 0x10 | KP_NORMAL | rw | 23:0 | 16384 | proportional gain of the normal gear |
| 0x14 | KI_NORMAL | rw | 23:0 | 256 | integral gain of the normal gear |
| 0x18 | GAIN_PRESET | rw | 17:0 | 160000 | DTC gain G loaded at start-up and on a channel write unless held, 1/4 code a reference period |
| 0x1C | PEDESTAL | rw | 9:0 | 53 | DTC pedestal p in codes, applied at the next acquisition |
| 0x20 | STATUS | ro | see below | 0 | loop status |
| 0x24 | GAIN | ro | 17:0 | 0 | live DTC gain G from the LMS |

PEDESTAL resets to 53 codes. Because a code's delay follows the corner, 53 codes are about 22.9 ps at typical, 41.0 ps at ss_125C_1v71 and 12.6 ps at ff_n40C_1v89, taken as 53/1023 of the drawn DTC's range over its 1023 codes (442.2, 791.7 and 243.7 ps, dtc bench, extracted), which covers 3 sigma of the spacing error between two feedback edges at each of them (see cml_to_cmos: edge offset under mismatch, section What the DTC must cover). A smaller value leaves a late phase's offset at code 0, where the code saturates.

CONTROL fields:

| Field | Meaning |
|---|---|
| enable | 1 starts the bias, the DCO and an acquisition. 0 turns the loop off and clears cal_fail. |
| lms_enable | 1 lets the LMS trim G and the phase offsets from the end of phase acquisition on. |
| gain_hold | 1 keeps the present G when a new channel is written. 0 loads GAIN_PRESET at start-up and at every channel write. A relock never reloads G. |
| lms_mu | LMS step as a right shift |

STATUS fields:

| Bits | Name | Meaning |
|---|---|---|
| 0 | lock | lock flag, the same as the `lock` pin |
| 1 | cal_fail | calibration or acquisition failed, no lock will be given until a new channel is written or enable is cleared |
| 2 | balance_ok | early and late balanced over the last window |
| 3 | corr_ok | correlation of the detector's sign with the residue small over the last window |
| 4 | channel_error | the last channel write was refused |
| 5 | busy | a written value has not reached the reference domain yet |
| 11:8 | state | sequencer state, from the table below |
| 21:16 | band | coarse code in use |

STATUS and GAIN are snapshots taken in the reference domain and handed to `pclk` as one word, so they are a few reference cycles old and always consistent with each other.

## Channel word

The channel is one register, so a write is atomic. For example 2N = 58.7 is written as `(58 << 20) | 734003` = 0x03AB3333. A word below 57.0 or above 60.0 is refused. The register keeps its old value, channel_error is set, and nothing in the loop changes. The next accepted channel write clears channel_error.

Each accepted write starts a sequential divider on `pclk` that forms the reciprocal 1 / (I + F) in units of 2^-23, rounded, in 19 cycles. The reciprocal is what makes the DTC code G r / (I + F) independent of the channel, so G can be held across a write. The channel is handed to the loop together with its own reciprocal, never before it is ready.

## Crossing to the reference domain

A write updates the APB-side registers at once. The block then copies every control field into one transfer word, toggles a request that crosses to the inverted reference through two flops, and loads the whole word there on the same edge. An acknowledge toggle comes back the same way. The transfer word holds still from the toggle to the acknowledge, and a write that lands meanwhile waits for the next transfer. A write of 59.9 followed at once by 60.0 therefore reaches the loop as 59.9 and then 60.0, or directly as 60.0, never as a mix of the two words such as 60.9. STATUS bit 5 is set until the last write has arrived.

The loop core takes the channel, its reciprocal and the pedestal from a second copy in `pll_digital`, which the sequencer loads only while the divider is held in reset. That keeps the fb domain from seeing a word change under a running count. A flop on fb, set while the divider is held and cleared by the first fb edge after it restarts, drives `fb_preset_load`, so that first edge starts the accumulator afresh on the new channel with the pointer the selector already holds. Without it the first count would add the old channel's carry to the new I, and a write from 59.9 to 60.0 could still ask the counter for 61 half periods.

## Start-up and acquisition

Setting enable starts the sequence below. Every timer is a count of reference cycles.

| State | Code | What happens | Leaves when |
|---|---|---|---|
| OFF | 0 | everything off | enable is set |
| BIAS | 1 | bias_en | 200 cycles (2 us) |
| DCO | 2 | dco_en, tail filter bypass high | 100 cycles |
| RESTART | 3 | divider held in reset, bypass low | 4 cycles, then the channel (and G, see CONTROL) are loaded |
| BAND | 4 | band search, fine word at 256 | search done (8 windows) |
| FREQ | 5 | fine search on the 9-bit fine word | search done (6 windows) |
| PHASE | 6 | divider released, loop in the high gear | balance has held for 640 cycles |
| NORMAL | 7 | normal gear, LMS on if enabled | lock flag, at least two windows after entry (16 windows in a row while G calibrates) |
| LOCKED | 8 | lock pin high | see below |
| FAILED | 9 | cal_fail set, lock low, LMS off | new channel, or enable cleared |

The enables and the divider reset leave the sequencer through flops, so a change of state can't glitch them.

Two waits need a word of explanation. The high gear can hold a frequency error of a few fine LSB on its proportional path with early and late still in balance, and the normal gear's proportional step is far too small to do the same. So PHASE ends only once the balance has held for 640 cycles, which is more than four time constants (kp_high / ki_high, 144 cycles with the reset gains) of the integrator taking that error over. In NORMAL the lock flag is taken only after two windows of 256 cycles, so it comes from a lock window spent wholly in the normal gear. A flag from a high-gear window can pass the correlation test with G far off, because the high gear's dither swamps the residue.

Band search measures the count of phase 0 over a window of 64 reference cycles. One count is 3.125 MHz of DCO frequency, and the target is 16 (I + F) counts. A successive approximation over the six coarse bits finds the last code whose DCO is still at or above the target, with the fine word at 256. The search then measures that code and the next one over 128 cycles each and keeps the one nearer the target, that is the upper code when the two errors sum above zero. The fine search does the same on bits 8 to 3 of the fine word with 128-cycle windows, and ends half a step above the last bit. Over 128 cycles the 11-bit count wraps, so every error is taken modulo 2048, which is right while the DCO is within 1024 counts of its target.

For example, on 2N = 58.7 the target is 939.2 counts of a 64-cycle window. A code whose window gives 945 counts is 18 MHz fast, so the search keeps that code's bit and tries a larger code.

The window counter must clear on the rising edge of `window_en`, count rising edges of phase 0 while it is high, wrap at 2048, and hold its count once `window_en` falls. The logic reads `window_count` three reference cycles after the window closes.

One whole search takes 15.2 us. Against the LC tuning curve of tb_band_search, over 63 channels from 57.0 to 60.0, the chosen band was at most 1.14 MHz worse than the nearest one, and the fine search left the DCO at most 1.56 MHz from its target (RTL in Icarus).

## Calibrating G from GAIN_PRESET

G is calibrating from the cycle it is loaded from GAIN_PRESET (at start-up, or at a channel write with gain_hold clear) until the first lock after that, and gain_hold set ends it at once. The reset value can be far off (75 % high at typical and three times the right value at ss_125C_1v71), and then the residue's sawtooth at the detector is tens of picoseconds. The normal gear can't follow it, so a window can fail its balance, and on a channel whose residue repeats more slowly than a window none can balance at all. While G calibrates, NORMAL therefore behaves differently:

- A window that ends without balance does not relock. The fine word at an end of its range still does, and a calibration that never locks still ends in FAILED after 160 windows.
- G adapts whatever the balance, with twice the step that lms_mu sets. The phase offsets still adapt only while the balance holds.
- The lock flag must be seen at 16 window ends in a row (4096 cycles), because a few windows on a slow channel can pass the lock tests with G still far off, and the next wrap of the residue then breaks the balance.

For example, on 2N = 58 + 2^-7 at typical, NORMAL starts about 4,500 cycles after the enable, G comes within 3 % of its right value about 9,600 cycles after it, and LOCKED follows at about 14,000 (model on the typical corner's block fits, runs in Bring-up from the reset DTC gain). Closer than about 2^-10 to an integer G is learnt slowly, so calibrate on a channel further out and carry G with gain_hold (Bring-up from the reset DTC gain).

## Relock and failure

A new channel written while the loop runs goes back to RESTART. The bias and DCO stay on and the bypass stays low. In NORMAL and LOCKED, a window that ends without balance, or the fine word at either end of its range, starts a relock from RESTART, except for the lost balance while G calibrates (above). The lock flag needs the correlation to set, but once set it is cleared only by a lost balance or the fine word at an end, and corr_ok goes on reporting the correlation in STATUS. Near a half, r takes two values in turn and the DTC's INL between them can hold the correlation outside its band for many windows while the gain is right (Lock flag dropping near a half). A flag that drops before the sequencer's own window has seen the balance go sends it back to NORMAL, and the window's end relocks if the balance is still out.

The sequencer ends in FAILED with cal_fail set in three cases:

- G sits at a clamp (0 or 2^18 - 1) at the end of a window while the LMS is enabled.
- No lock flag comes within 160 windows of 256 cycles (about 410 us) in NORMAL. That covers the LMS convergence from the reset gain, which the specification bounds at 40,000 cycles.
- Four acquisitions in a row end without a lock, each by a PHASE timeout of 6144 cycles or a loss of balance.

A successful lock resets the count of tries.
