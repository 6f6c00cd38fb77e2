# Leaving the high gear too early

The sequencer first left phase acquisition at the first window whose early and late counts balanced, after at least 512 cycles. In the closed-loop logic cases the loop then lost its balance one window after lock, with every decision late for a whole window, and the sequencer started a relock. The high gear's proportional step is 9 fine LSB, so it holds a frequency error of a few LSB with early and late still within 32 of 128 while the integrator takes it over, with a time constant of kp_high / ki_high (144 cycles with the reset gains). The normal gear's step is 0.25 LSB, and it can't hold what the integrator has not yet taken, so the phase runs away.

The fix leaves PHASE only once the balance has held for 640 cycles, more than four time constants. The same cases showed a second effect. A lock flag raised at the end of a high-gear window passed the correlation test with G 58 % off, because the high gear's dither swamps the residue, and dropped again 4 us into the normal gear. The sequencer now takes the flag only after two windows in the normal gear, so it comes from a window spent wholly there. Both cost about 8 us of lock time.
