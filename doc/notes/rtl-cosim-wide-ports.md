# d_cosim ports wider than 32 bits

The first `pll_top_cosim` had one 60-bit output port. Under ivlng, `tb/cosim_smoke.sp` spun without end at the first falling edge of clk_ref (no corner, logic only). Built with vlnggen instead, it ran, but bits 32 to 59 repeated bits 0 to 27. Both shims keep one 32-bit word a port: ivlng copies only the first word of a VPI vector value, and the Verilator shim tests bits with a 32-bit `1 << i`.

The fix splits the output into `dout_high[59:32]` and `dout_low[31:0]`, declared in that order, so the node list of a netlist is the same as for one 60-bit vector. The Icarus path was then checked bit by bit against the expected reset state. With vlnggen the split ports come out in another order (the bank word read wrong), so the Icarus path is the one to use.

Two smaller traps showed up on the way. A vector of unknown bits on the output also made ivlng spin, so the wrapper sends an unknown as 0. An input that is low from time 0 gives no falling edge in either simulator, so the presets were never loaded. The wrapper therefore pulls its reset low at 1 ps, after the parameter nets have settled.
