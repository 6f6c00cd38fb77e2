# DTC: the first step from code 0 at the fast corner

In the clean-clone sign-off run the main configuration's dtc bench at ff_n40C_1v89 counted 8 bits with the right sign and weight, against the row's 9 (extracted DTC). A bit counts when the step from code 0 to code 2^k lies within 25 % of 2^k LSB. The steps to codes 1 and 2 were 0.375 and 0.602 ps against an LSB of 0.239 ps, 57 % and 26 % heavy, while the steps between neighbouring codes further up (1 to 2, 2 to 4, 4 to 8) are within 15 % of their weights. Code 0 itself sits about 0.14 ps early against the line through the other low codes. The random-order sweep reaches code 0 from code 256 and puts it at the same place to 0.06 ps, so it is not the bench's start.

signoff/dtc.toml's run of the same bench and netlist at that corner has every delay 2.4 ps later and counts 9 bits, with bit 0 27 % heavy. Both simulate the same merged extraction, and what in the two runs moves every delay by 2.4 ps has not been looked into.

## Cause

Not found. Wiring is not the first suspect: the extraction gives 0.35 fF from bot0 to x against 0.29 fF a unit for every other bit, which accounts for about 3 % of bit 0's weight, not 57 %. Code 0 is the only code with every bottom plate floating at the timed edge, so a charge or coupling path that only exists with no bit on would fit, and that has not been looked at.

## Fix

None yet, listed as dtc_bits. The schematic with the same devices counted 10 bits at every corner (dtc bench, main configuration, single-corner `signoff sim` runs on the old package ground, before the extraction went in).
