# Preset load of the divider control

At first the divider control loaded its presets by running its own datapath on the preset state, through a multiplexer on rstn in front of the accumulator and the code multiplier. Yosys (`synth -top pll_top`) reported logic loops through the asynchronous-load flops, because each load value depended on the flop's own output through that multiplexer. In Icarus the load raced with the multiplexer. When rstn was low from time 0, the modulus, pointer and DTC code of `pll_top` stayed unknown. The next version built the preset state from the inputs alone, with its own adders and a second multiplier, which removed the loops.

That version still loaded non-constant values in reset, in frac_accumulator and in loop_filter. Yosys turns such a reset into asynchronous-load flops (`$_ALDFF_` and `$_ALDFFE_`, 148 of them), which sky130_fd_sc_hd has no cell for and the flow can't time.

The fix makes every reset load a constant and moves the presets to synchronous loads: `preset_load` and `gain_load` on the falling edge of clk_ref, and `fb_preset_load` on the rising edge of fb, which takes that edge as the preset edge. The preset edge now shares the one code multiplier with normal edges through a multiplexer on `fb_preset_load`, so the second multiplier is gone. The d_cosim wrapper drives its own clock edges in its first 10 ps to load the presets, so the transistor runs start from the same state as before, and the smoke test gives the same figures.

`make rtl-synth` now fails when the cell counts after synthesis hold an asynchronous-load flop, a flop with both set and reset, or a latch, or when proc reports an inferred latch. Its first pattern ended in a word boundary and missed `$_ALDFF_PN_`, because the underscore after the name is a word character. The pattern now matches the name up to its underscore, and it was checked against the first-release logic, where it finds the 148 flops and fails.
