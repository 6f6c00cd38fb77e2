# Window counter: one edge too many at the slow corner

## What was seen

The first window counter synchronised the window with two flops on the rising edge of ph0 and a third on the falling edge, which drove the gate's enable. The window_counter bench at tt_27C_1v80 counted 37 and 1100 edges exactly, but at ss_125C_1v71 it read 38 and 1101, with both window edges about 240 ps from the nearest ph0 rising edge.

## Cause

The hop from the second flop into the falling-edge flop had only half a ph0 period (278 ps at 1.8 GHz), less the clock buffer and the second flop's clock-to-output. At the slow corner that left a few tens of ps of setup, so the falling-edge flop could take the two window edges with latencies one cycle apart. A short run of the same deck at ss gave 38 gate pulses in the first window, all of full height, which rules out a runt from the gate.

## Fix

All three flops now run on the rising edge, each with a whole period, and the gate passes the low half of ph0 instead of the high half. The enable then only has to settle within the half period while ck is high, and the clock-to-output of the last flop is the whole of that path, because the inversion moved ahead of the second flop. In the same short run at ss the first window gave 37 pulses, with 161 ps between the enable's change and the falling edge of ck.
