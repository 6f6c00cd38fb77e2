# Settling run: d_cosim vectors arrive in reverse bit order

The first loop deck at tt_27C_1v80 gave no feedback edge at all. The model's own trace showed the DCO enabled and disabled on every reference edge, because the reference was driving `rstn`. The ivlng shim maps the first node of a bracketed XSPICE list to the most significant bit of the Verilog port, not to bit 0.

The deck now lists the nodes from the top bit down (`[rstn_d late_d early_d clk_d]` for `din[3:0]` and `[lock_d k9_d ... k0_d fb_d]` for `dout[11:0]`), with a comment where they are written. Any other d_cosim deck that follows the bit tables in doc/ports.md (din bit 0 is clk_ref) must list its nodes the same way.
