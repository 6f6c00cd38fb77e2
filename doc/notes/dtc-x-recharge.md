# DTC: x not restored before the next edge

With a 6 um driver PMOS the load node x took about 3 ns per time constant to recharge at full code, and it only has the 5 ns while fb is low. In the experiment deck at tt_27C_1v80, x started the timed edge at 1.18 V after a jump to code 1023, so code 1023 came out faster than code 512.

The driver PMOS is now 30 um. At full code x is within 1 mV of vddd about 3 ns after fb falls, which includes the dip from the code change.
