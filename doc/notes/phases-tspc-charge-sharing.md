# Zeros running through the TSPC ring

## What was seen

When the counter's flops got a set input (a clocked NOR as the first stage, with three PMOS in series), the phases bench at tt_27C_1v80 showed the ring jumping from 01111111 to 00001111 in one ph0 cycle. Ones shifted correctly and zeros ran through several flops at once.

## Cause

The clock PMOS sat at the rail end of the stack. While clk was high, a falling d turned on the data PMOS and the stack's inner nodes, still charged to vddd, shared their charge into the first-stage node x. With two wide devices above it, x rose far enough to discharge the precharged node in the same evaluation phase, so the new zero went straight through.

## Fix

The clock device now sits next to x in every TSPC first stage, in both `mmd_tspc` and `phase_select`. With clk high, x is then cut off from the stack whatever d does. The selector's flops had the same order with one data device above it and worked, but with less margin, so they were changed as well.
