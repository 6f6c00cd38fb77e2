# Settling run: DTC code unknown until the first fall of fb

In an early loop deck at tt_27C_1v80 the ten code bits came out of d_cosim as unknown from reset until the first falling edge of fb, so the first feedback edge went through the DTC with no defined code. The reset branch of the DTC code register in `frac_accumulator` loaded `code_new`, which itself switched to the preset path on `rstn` in the same time step, so the register took the value from before reset. The logic now loads a separate preset code in reset, and the first edge has its code.

The bench keeps two guards from that time. The dac_bridge drives an unknown bit low (`out_undef=0`), so an unknown code never puts a mid-rail level on the kit buffers. The start error of 30 ps is set on the second feedback edge, which does not depend on how the first one is coded.
