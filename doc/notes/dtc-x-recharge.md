# DTC: x not restored before the next edge

With a 6 um driver PMOS the load node x took about 3 ns per time constant to recharge at full code, and it only has the 5 ns while fb is low. In the experiment deck at tt_27C_1v80, x started the timed edge at 1.18 V after a jump to code 1023, so code 1023 came out faster than code 512.

The driver PMOS then went to 30 um. At full code x is within 1 mV of vddd about 3 ns after fb falls, which includes the dip from the code change.

The drawn layout adds about 640 fF of wiring to x, and at ss_125C_1v71 the 30 um PMOS left x 4.8 mV below vddq at the timed edge after a step from code 0 to 1023, against 0.0 mV after 895, which moved code 1023 by 5 ps (short deck on the merged extraction). The driver PMOS is now 60 um, and the inverter that drives its gate went from 3 and 6 um to 6 and 12 um to keep the delay at code 0 near where it was (DTC: code order).
