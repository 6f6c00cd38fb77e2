# Flow: the reciprocal and the read data on pclk

## What was seen

At the slow corner three pclk paths miss the 7.5 ns period in the first flow runs: the divider's step from remainder to remainder (-2.1 ns), its last step with the rounding into recip_reg (-1.8 ns), and paddr through the read multiplexer to prdata (-1.1 ns, with 2 ns of input and 2 ns of output delay).

## Cause

Each divider step compares and subtracts 27 bits, and the last one adds the rounding increment in the same cycle. The read path decodes the address and multiplexes ten registers and the status bits combinationally.

## Fix (RTL, not applied yet)

Take the rounding one cycle after the last step, and carry the remainder in redundant form or split each step in two (the reciprocal has 19 cycles now and may take 38). Register prdata on the setup phase of the APB access, which the protocol allows because the data is read in the access phase.
