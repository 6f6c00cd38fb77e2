# Lock flag with the DCO out of reach

The bring-up bench holds the model's DCO at a fixed frequency 100 MHz above its highest band and brings the loop up on 2N = 58.7 through the C code. The sequencer ends in LOCKED with the lock pin high and cal_fail clear, while the DCO runs at 3.346 GHz against a target of 2.935 GHz (bringup bench, model on the block fits at tt_27C_1v80, and the same with `--nominal`). The C code can only report what STATUS says, so it returns no error.

We repeated this once on the typical parameters with the DCO held at fixed offsets from the target of 58.7 (a throwaway cocotb module beside the bench, not kept). At 2 MHz above it the sequencer gave up after four acquisitions and ended in FAILED at 310 us, as it should. At 20 MHz and at 100 MHz above it, it reached LOCKED 32 us after the enable.

## Cause

Nothing checks the frequency once the searches are over. Band search and fine search end on the last code whatever the count error left, and PHASE only looks for balance. The lock flag needs balance and a small correlation of the detector's sign with the residue. When feedback slips against the reference every few hundred cycles or faster, the detector's early and late come out nearly equal over a window of 256 cycles, and their signs do not follow the residue, so both tests pass. The 2 MHz case slips once in about 1,500 cycles, so its windows are lopsided and the balance fails.

In the chip a DCO that can't reach the channel (a band gap at a corner, or a drift beyond the fine range as in fine_drift) would look locked in the same way.

## Fix

Not made yet, because it changes the sequencer. The window counter already measures phase 0 over 64 cycles (3.125 MHz a count). One more window in NORMAL before the flag is taken, with the count required within a few counts of 16 (I + F), would catch every case above, and a miss would count as a failed acquisition towards FAILED. Until then the bring-up bench prints this case as a note line, and it gates nothing.
