# DTC layout: bottom-plate coupling

An off unit's bottom plate floats during the timed edge, so everything that couples to bot other than x (ks, mid, pre and the supplies, all quiet then) sits in series with the unit's MIM. That coupling shortens the unit's step, and a difference in it between bits changes their relative weights. With a 2.6 fF MIM and 0.3 fF from x to bot in the wiring, a unit with 2.0 fF to the quiet nets steps by about 1.75 fF, and every 0.1 fF more costs about 2 % of the step. Bit 6 at 64 units then moves by about 1.3 LSB for each 0.1 fF of difference, so the spread between bits has to stay within a few hundredths of a fF.

The first drawing gave every unit full-height stubs and packed the buses in the lowest slots. The extraction (pex on the layout, capacitance only) gave 1.98 to 2.30 fF a unit for bits 5 to 9, because the bot trunks of bits 6 to 8 ran 124 to 212 um beside other trunks 0.24 um away, and 2.65 to 3.25 fF for bits 1 to 4, whose split groups needed a bot bus up to eight times longer per unit. A rough estimate from these weights put a step of about 17 LSB at the middle code, several times what the 1.5 ps INL row allows.

| Attempt | Change | Bottom plate to quiet nets, fF a unit |
|---|---|---|
| 1 | full-height stubs, split LSB groups, trunks 0.5 um apart | 1.98 to 2.30 (bits 5 to 9), 2.27 to 3.25 (bits 0 to 4) |
| 2 | small bits' rows at the centre, trunks 1.2 um apart, one group per LSB bit, short mid and pre stubs, vss tracks in the full rows in the LSB row's ks slots | 2.33 to 2.40 (bits 4 to 9), 2.12 to 2.26 (bits 0 to 3) |
| 3 | ks stub moved 0.18 um away from bot, no bus under a plate | 2.16 to 2.24 (bits 4 to 9), 1.77 to 2.07 (bits 0 to 3) |
| 4 | the slots beside the bot bus left free | 2.01 to 2.09 (bits 4 to 9), 1.77 to 1.94 (bits 0 to 3) |

The spread between bits 4 and 9 is now within 4 %, and bits 0 to 3 are lighter by up to 0.3 fF, about 0.5 LSB in all. What is left is what every unit carries: the bot stub beside the ks stub, its crossings of the row's buses and the vss tracks, which is the price of identical surroundings.

## Range at the fast corner

On the dtc bench at ff_n40C_1v89 (extracted, each bit's devices merged, see DTC layout) attempt 4 gives an INL of 1.29 ps and a range of 218.0 ps, short of the 225 ps that the 53-code pedestal needs. Two more layouts were tried for range and dropped.

| Attempt | Change from attempt 4 | INL (ps) | Range (ps) |
|---|---|---|---|
| 5 | no vss tracks in the full rows (bits 5 to 9 at 1.68 to 1.76 fF, bits 0 to 4 unchanged) | 1.75 | 235.9 |
| 6 | bot bus under the plates, bot trunks 2.4 um apart (1.93 to 1.99 fF for bits 4 to 9, 1.81 to 1.87 for bits 0 to 3, bot8 to bot9 16 fF against 20) | 1.39 | 221.9 |

Attempt 5 misses the INL row, so the vss tracks stay. Attempt 6 gains 2 % of range and loses 0.1 ps of INL, which is about the scatter of one measured delay, so we kept attempt 4. The range has to come from the schematic (the driver or the unit) rather than from more trimming of the wiring, and the row-to-row coupling between bits 8 and 9, whose path we have not found, is the next thing to remove for INL. That coupling is not what made the random-order sweep differ from the ordered one, though. With ideal supplies in a short deck on the extraction, codes 511 and 512 lie 0.28 ps apart after any predecessor, and the history came from the packaged supply and the recharge of x (DTC: code order).
