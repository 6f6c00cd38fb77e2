# Flow: reference-domain paths longer than a reference period

## What was seen

Inside the reference domain (one 10 ns period from falling edge to falling edge) these paths missed at the slow corner in the first flow runs:

| Path | Slack at slow (ns) |
|---|---|
| sequencer state, through freeze and the loop filter's next word, into the fine modulator (acc1, acc2, carry, dither) | -10.6 |
| sequencer state into the loop filter's word and integrator | -4.7 |
| active_recip x dtc_gain (18 x 18 bits) into gain_half | -5.6 |
| band search window_shift, through the scaled target and count error, into coarse, code and fine | -5.1 |
| early and late into lock_detect's balance and the LMS | -4.5 |

## Cause

Each is several wide adders, or a multiplier, in series within one cycle. The worst is the modulator, which takes loop_filter's fine_word_next on purpose, so that the bank moves on the same edge as the filter. Its two 16-bit accumulators then sit behind the filter's two clamped 25-bit additions and the gear and freeze selects.

## Fix (RTL, not applied yet)

Feed fine_sdm from the registered fine_word, which adds one reference cycle to the loop's delay (the model must carry it). Register the product in pll_top over two cycles (gain_half only changes when G or the channel does). Register the scaled target in band_search when the window opens, and the decision signs in lock_detect before their counters.
