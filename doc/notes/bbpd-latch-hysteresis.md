# bbpd: hysteresis from the SR latch load

With the NAND SR latch hung directly on the sense amplifier's outputs, the bbpd bench at tt_27C_1v80 gave a late decision at 0 ps and early decisions from +0.5 ps to +3 ps. The bench primes the latch to the opposite of the expected decision, so the two groups of runs started from different latch states. A NAND gate's input capacitance depends on the state of its other input, so the load on set_b and rst_b differed by state and moved the decision point by about 3 ps.

We put a small inverter on each sense amplifier output and built the latch from NOR gates on the inverted signals. Both inverters start every evaluation in the same state, so the load is symmetric whatever the latch holds. The same bench then showed monotonic decisions with the threshold near -0.04 ps.
