# Flow: the DTC code and the modulus reach their pins late

## What was seen

Two outputs to the divider path miss their windows in the first flow runs, counted from fb at the logic's pin:

| Port | Window | Arrives at slow | Arrives at fast |
|---|---|---|---|
| dtc_code | 0.8 ns after fb falls (1.9 ns at ss_125C_1v71) | 2.5 ns | 0.8 ns |
| modulus | 1.72 ns after fb rises (13 half periods at 3.476 GHz, less 0.15 ns) | 2.6 ns | 0.9 ns |

Both include the 0.2 ns clock uncertainty in the slack, which is -1.9 and -0.3 ns for the code and -1.1 ns at slow for the modulus. On the reference side, with the words due 1 ns before the reference's rising edge, coarse misses by 0.2 ns at slow and lock, decoded from the sequencer's state on its way out, by 1.5 ns.

## Cause

Most of the time is the fb clock tree (about 1.5 ns at slow and 0.4 ns at fast) and the flop's clock-to-output. The DTC's precharge pulse ends 1.3 ns after fb falls at the fast corner, so the code has 0.8 ns, and the counter reads the modulus seven ph0 cycles into the count. Neither window leaves room for a clock tree.

## Fix (not applied yet)

Either widen the windows on the analog side (a longer precharge pulse in the DTC, and the counter reading the modulus a few cycles later), or clock the ten dtc_code flops and the modulus flop straight from the fb pin, ahead of the tree, for example by building those sinks into their own short branch. Registering lock on its own flop fixes the flag. The flow's constraints hold the windows as the analog blocks give them.
