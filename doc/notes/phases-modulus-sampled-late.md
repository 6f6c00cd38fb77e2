# Modulus applied one count late

## What was seen

The first cut of `mmd_tspc` was a twisted ring whose feedback gate looked at the modulus in the last state of the count (00000001, q0 first). A 1 there added the state 00000000 at the start of the next count. The phases bench at tt_27C_1v80 showed fb intervals that did not match the M that the logic asked for, because the word written just after an fb edge was only read at the end of the count already running, and so lengthened the count after it.

## Fix

The optional state moved to the middle of the ring. The feedback is now d0 = not(q6 and (q7 or not modulus)), which reads the modulus only in state 11111110, seven ph0 clocks into the count, where a 1 inserts 11111111. That edge comes 4.7 ns after the count starts at 3.0 GHz, about 2 ns after the fb edge that ends the previous cycle, so the word written on that edge applies to the count already running. The state 00000000 is no longer part of the sequence.
