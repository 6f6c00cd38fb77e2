# Preset load of the divider control

At first the divider control loaded its presets by running its own datapath on the preset state, through a multiplexer on rstn in front of the accumulator and the code multiplier. Yosys (`synth -top pll_top`) reported logic loops through the asynchronous-load flops, because each load value depended on the flop's own output through that multiplexer. In Icarus the load raced with the multiplexer. When rstn was low from time 0, the modulus, pointer and DTC code of `pll_top` stayed unknown.

The fix builds the preset state from the inputs alone: two adders give r_1, c_1, r_2 and c_2, one adder gives k_1 and P_1, and a second multiplier gives the DTC code of the first edge. That costs about 1,500 generic cells, and Yosys now reports no loop. The tb_pll_top and tb_frac_accumulator testbenches cover the reset values.
