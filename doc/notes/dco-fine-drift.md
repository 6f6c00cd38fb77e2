# Fine range too small for the die's drift at a held coarse code

The plan sized the fine range at about four coarse steps, on an estimate of 15 MHz of drift over -40 to 125 C at a held coarse code. The model bench now measures that drift. Its drift fit (model/fits/drift.py) holds the channel's coarse code and the middle fine word, and runs the oscillator at the corner and at each end of the temperature and supply ranges, one transient each, with the temperature set by `option temp` before the run. The bench then locks the model at that coarse code from the fine word that band search can leave furthest towards the move (half a coarse step from the middle), moves the DCO by the measured amount at 15 MHz a millisecond and holds for 8192 cycles. The row fine_drift asks for a lock flag that never drops.

At tt_27C_1v80 (model bench, block fits on the schematic; a `signoff sim` run of the model bench at that corner, and the same figures in the clean-clone run of .ci/run) the tank at coarse code 26 moved +22.2 MHz at -40 C and 1.89 V and -15.4 MHz at 125 C and 1.89 V, from 2.9409 GHz. The whole span from cold to hot is 37.6 MHz, 2.5 times the plan's estimate, so it is the temperature that dominates. Supply alone moves it by about 2 MHz over 1.71 to 1.89 V (pushing fit: -7.2 MHz/V on vdda, -14.9 MHz/V on the code drivers). The fine range is 42.8 MHz (83.6 kHz an LSB over 514 units), 3.9 coarse steps of 11.0 MHz. From a word 65 LSB above the middle, a rise of 22.2 MHz needs 266 more LSB and only 193 are left, so the word reached the top of the bank and the lock was lost. The fall failed the same way at the bottom. Neither direction would hold even from the middle word at this corner, since 22.2 MHz is 266 LSB against 257.

The other corners agree. From ss_125C_1v71 the tank at coarse code 13 rises 34.2 MHz as the die cools to -40 C (1.89 V), and from ff_n40C_1v89 the tank at code 43 falls 26.0 MHz as it warms to 125 C, and the model lost lock on both of these moves and held it on the small moves the other way (3.0 and 3.8 MHz), in the clean-clone run of .ci/run at the commit that added the row's fit (model bench, block fits on the schematic).

The cold-to-hot span sets the fix. A die that locks hot and cools needs 37.6 MHz of room above its word, one that locks cold and warms needs as much below, and band search can leave the word 5.5 MHz off the middle either way, so the fine range would need about 86 MHz, twice what we have, and doubling the fine units would cost tuning range, loop gain and quantization that every loop row depends on. The usual answer is band tracking in the logic: when the fine word stays within a guard of either end, step the coarse code by one and move the fine integrator by the coarse step measured in fine LSB, with the high gear held for a short time to absorb the coarse bank's step error. The coarse bank is binary, so the step must be measured per code, which band search can do with the window count it already has. Until that is built the row stays unmet and is listed.
