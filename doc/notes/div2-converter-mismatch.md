# cml_to_cmos: edge offset above 1 ps sigma

The edge offset of one converter was estimated from the difference in delay between two converters fed by the same 1.47 GHz input (0.24 V amplitude on each side around 1.55 V, through 480 ohm) with the kit's mismatch models switched on, over 30 fixed seeds at tt_27C_1v80. The sigma of one converter is 3.1 ps, against a target of 1 ps. This is a hand run in the div2 run folder and is not part of the div2 bench.

Two changes were tried and both made it worse. A larger input pair (W 12 um, L 1 um) gave 4.4 ps, and a larger first inverter (W 8 and 2 um, L 0.3 um) gave 3.8 ps. Raising the tail to 400 uA left it at 3.1 ps. The converter's delay (160 ps at typical) is long compared with its edges, so the high-impedance amp node and the first inverter's threshold turn small device offsets into picoseconds. The likely fix is a shorter chain: a resistively loaded differential preamplifier with gain before the single-ended stage, so the later stages see a fast edge. Until then the LMS phase-offset terms must absorb the static part of this error.
