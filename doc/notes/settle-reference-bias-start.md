# Settling run: reference buffer bias tee starting off its mean

The reference buffer is AC coupled with a self-biased first inverter, and its bias settles with a time constant near 100 ns. With a plain 0 to 1.8 V pulse source, the operating point is found with the input at 0 V, so for the first few hundred nanoseconds the input sits half a swing too high. The duty cycle and the clk_ref edge times then drift while the loop is meant to start with a defined 30 ps error.

The reference is now a PWL square that starts at its mean (0.9 V) and rises through it at 2 ns with the same 150 ps edge, then repeats every 10 ns. The operating point then holds the coupling capacitor where a long-running reference would leave it, and the first reference edges are already in their steady place.
