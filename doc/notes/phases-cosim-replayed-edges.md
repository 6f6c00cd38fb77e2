# Replayed fb edges in the phases bench stimulus

## What was seen

The phases bench drives modulus and pointer from a small Verilog model in Icarus (d_cosim), clocked by fb. At tt_27C_1v80 the first runs had two faults. The log held about 30 lines of "Error: time reversal ... in Icarus Shim VPI!", which signoff counts as simulator errors and so voids the run. And the model advanced its accumulator twice on some fb edges, so the bench reported a count error on every cycle although the divider followed its inputs.

## Cause

When ngspice rejects a time step just after the adc_bridge on fb has switched, it steps back a few ps. Icarus cannot go back, so the shim prints the error, and the input bit is delivered again when ngspice passes the edge a second time. The model sees a second posedge. A posedge at time zero, where fb starts high, gave one more.

## Fix

The model runs with a 10 ps time precision. The shim only reports a step back longer than one tick, and the bench never steps by more than 6.7 ps, so no error is printed. The model also ignores a posedge less than 2 ns after the last one it took, and every posedge before its own reset release. The 16 write offsets are rounded to 10 ps (0.30, 0.34, 0.38, 0.43 ns and so on), which still spreads them evenly over one divide-by-2 period.
