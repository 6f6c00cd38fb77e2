# DTC bench: delays quantised to 0.1 ps

The first dtc bench took the time of each fb edge and each out_p edge with separate meas statements and subtracted them. A meas result keeps six significant digits, so at 100 ns into the run each time was only known to 0.1 ps, and at 700 ns to about 1 ps. The bit weights at tt_27C_1v80 came out as multiples of 0.1 ps, which is a third of an LSB.

The bench now takes each delay with one trig and targ measure, which keeps six digits of the delay itself. The separate fb time only opens the window.
