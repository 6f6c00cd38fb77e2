# Flow: logic power against its budget

## What was seen

The plan gives the logic 2 mW at typical in the 50 mW power row. The flow bench reads the routed logic's power at typical (sky130_fd_sc_hd tt, 25 C, 1.8 V, with the flow's extracted parasitics) as 41.4 mW in its first run, of which the clock trees take 7.5 mW and the flops' own clock pins about 7 mW.

## Cause

The figure is vectorless, with OpenSTA's default activity on every input, which the arithmetic propagates as if it toggled all the time, so it is an upper estimate. But the clocks alone come to about 15 mW: about 1,400 flops on three clocks (the reference at 100 MHz, fb timed at its shortest count, about 122 MHz, and pclk at 133 MHz), and most of them are configuration and status copies that change rarely. With every input held except early and late, the same report on an earlier layout still gave 27 mW.

## Fix (not applied yet)

Read the activity from a VCD of the logic bench in lock, so the figure is a measurement and not a bound. Gate the clocks of the register block's copies and of the band search while they are idle, and run pclk only during an access. Until then the power row's note must carry the flow's figure as an upper estimate, and the 2 mW in the plan does not hold.
