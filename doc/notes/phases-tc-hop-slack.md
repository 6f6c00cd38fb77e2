# Little slack on the first retiming hop

## What was seen

In the first cut, tc was a NOR of q7 inverted and q6 after the ring. The phases bench at tt_27C_1v80 gave min_hop_ps = 117, and the worst hop was the first one, from tc into the ph3 flop. The delay from ph0 to tc was 380 ps (clock buffer, flop, inverter and NOR) out of the 500 ps hop, which would leave almost nothing at ss_125C_1v71.

## Fix

tc is now registered. A NOR decodes the state before the last (00000011, q5 low and q6 high), and an eleventh flop on the counter's clock turns that into tc for exactly the last state. The gate has a whole cycle, and tc follows the buffered ph0 by one clock-to-output. The bench then gave min_hop_ps of 231 ps at tt, 162 ps at ss_125C_1v71 and 288 ps at ff_n40C_1v89.
