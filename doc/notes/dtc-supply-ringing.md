# DTC: vddd rang into the next timed edge

Recharging x takes up to 3 pC from vddd at each falling edge of fb. With the package (1 nH, 0.2 ohm) and plain MOS decoupling, vddd rang at about 1 GHz by 10 mV and had not settled 5 ns later. The simulator's MOS capacitor has no series resistance, so nothing damped it. The delay moves by about 0.4 % per 10 mV of vddd, so at full code the ringing alone was worth several ps, and it depended on the previous code. It showed in the experiment deck at tt_27C_1v80 as a delay at code 4 that was shorter than at code 0.

The fix is a local 20 pF MOS decap in series with a 10 ohm res_generic_po, close to the package impedance. vddd now settles to well under 1 mV before the next rising edge of fb.

On the drawn layout the 10 ohm was too little. With the package's own damped decoupling beside it, vddq less vss still rang at about 500 MHz at ff_n40C_1v89 and stood up to 4 mV off at the next timed edge, which put up to 2.3 ps of history into the random-order sweep. The resistor is now 58 ohm (res_generic_po w=5 l=6), and the figures are in DTC: code order.
