# Loop benches: an inverted dac_bridge stepped the logic's drivers

The logic's output drivers in the loop decks are single kit inverters (inv_1) on vddl, so they must be fed with the complement of each logic bit. The first ten-cycle run with them at tt_27C_1v80 took the complement in the dac_bridge itself (`out_low` at the supply, `out_high` at 0). It counted 9 good cycles of 10 and started 72.9 ps late instead of 30 ps. In the seventh live cycle the divider counted 27.8 half periods against the 59 asked, and from then on every DTC edge came 455 ps late.

The feedback node fb showed steps of up to 0.1 V at every falling edge, each about 3 ps after fb crossed half supply, and twice (56.8 ns in the warm-up and 127.0 ns) the step lifted fb back over the logic's threshold. The logic took that as a second rising edge of fb and moved its divider state on by one count. The steps came from the dac_bridge. With `out_low` above `out_high` it jumps to the new level at once instead of ramping over `t_fall`, which a two-node test deck shows directly. The ten code bits that change on the falling edge of fb then stepped the inputs of ten inverters together, an ideal edge that no bench may use, and it disturbed fb right as it crossed the logic's threshold. The ten-cycle deck of the first release used a plain bridge into kit buffers and showed no such steps on fb.

The complement is now taken in the digital domain by an XSPICE d_inverter (1 ps), and a plain dac_bridge with 50 ps edges drives each inverter. The same path feeds the DTC code in the settling run.
