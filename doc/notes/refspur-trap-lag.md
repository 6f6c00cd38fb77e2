# Reference spur bench: the time step read as FM

The first versions of the reference spur bench read the DCO's frequency modulation straight from the tank's zero crossings and found 0.3 to 1 MHz of peak deviation at 200 MHz, which moved by a factor of three when only the points per DCO cycle or the window changed (tt_27C_1v80, schematic, before the analog supply changes). The supply ripple and the divider's kickback, each turned into frequency by its measured sensitivity, added up to only about 50 kHz there.

The cause is the simulator. Trapezoidal integration runs an LC tank slow by a factor (2 / wh) atan(wh / 2) at a time step h, which is 0.25 % at 36 points a cycle. The steps shrink around every edge of the divider, the DTC and the detector, and these edges come at the same place in every reference period, so the tank's numerical lag grows in a pattern that repeats at the reference and reads as FM at its harmonics.

The bench now adds the lag back at each crossing, integrated over the simulator's own time points, before it fits the modulation. On the same waveforms the 200 MHz reading fell from 980 kHz to 33 kHz (36 points a cycle) and from 316 kHz to 24 kHz (50 points a cycle), in line with the sum of the parts. A pytest case integrates a lossless tank by the trapezoidal rule with a step pattern like the divider's, and checks that the corrected crossings show under 5 % of the raw reading.
