# Flow: the DTC code takes longer than the shortest count

## What was seen

The fb domain's worst path runs from fb_preset_load through the code multiplexer, the 19 x 14 bit product G r / (I + F), its rounding, the sum with the pedestal and offset, and the clamp into code_next. At the slow corner it takes about 19 ns against the shortest count of 8.2 ns (slack -11.2 ns in the first flow runs), and at typical about 10 ns (placement estimate).

## Cause

frac_accumulator forms the whole code in one fb cycle. The accumulator runs one count ahead so that the code has a whole fb period, but the multiplier and three adders in series do not fit that period in sky130_fd_sc_hd at the slow corner, nor at typical at the shortest count.

## Fix (RTL, not applied yet)

Split the code over two fb edges: register the product (and the phase's offset) on one edge, then round, add and clamp on the next. The accumulator, pointer and residue then run two counts ahead instead of one, so the code still reaches code_next one count before its edge and the DTC on the falling edge as now.
