# Settling run: time reversal messages from the Icarus shim

Every loop run prints lines such as `Error: time reversal (1.1744e-08->1.1725e-08) in Icarus Shim VPI!`, mostly at feedback edges (20 in four cycles with the stand-in DTC at tt_27C_1v80, one in 30 cycles with the real DTC). The logic runs ahead to the time at which the model raises fb, and ngspice then rejects the step and asks for an earlier time, which the co-simulation cannot take back. The shim keeps going, and the output event keeps the time at which it was made.

The script counts these lines and leaves them out of its failure check. In return, each calibration run compares the fb edges at the DTC input with the model's own edge times from its trace, and fails when the delay between them moves by more than 1 ps or an edge is missing. Inputs to the logic can be taken up to one rejected step late (a few tens of ps), which only moves the time of a fine word change by that much, far inside the half reference period the logic has.
