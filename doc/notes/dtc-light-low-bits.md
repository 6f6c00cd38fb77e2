# DTC: light low bits

At tt_27C_1v80 the dtc bench showed bit 0 at about a quarter of its nominal weight and bit 1 at 75 %, so `bits` read 8. Part of it was the bench. Code 0 was measured on the very first rising edge of fb, which starts from the operating point, where the bottom plates and the local decoupling sit in a state that no later edge sees. The bench now holds code 0 for two unmeasured cycles before the sweep starts, which moved bit 0 from 0.08 ps to 0.17 ps.

The rest was in the cell. Bits 0 to 3 each carried one full-size precharge pair, which the larger bits shared between eight units, and pre came from a 1 um / 2 um inverter driving 130 precharge gates. pre was still rising when x started to fall, so the precharge PMOS of the off units still conducted and made them heavier. A small bit had a whole pair for each unit, so it was made heavier than a large bit, and its step (on minus off) came out short. The weights of bits 0 to 3 were 0.46, 0.80, 0.94 and 1.02 of nominal at tt_27C_1v80 and 0.49, 0.71, 0.86 and 0.98 at ss_125C_1v71. The deficits added up at every code that ends in a run of ones, so code 255 sat about 1 ps below code 256 at ss_125C_1v71, which set the INL there (1.63 ps against the 1.5 ps row), and bit 1 fell out of the 25 % window. A 4 um / 8 um driver on pre alone brought bit 0 to 0.97 of nominal in a short deck at ss_125C_1v71, which confirmed the cause.

The fix gives every unit its own precharge pair, so every bit is exactly 2^i identical units, and moves the precharge into a pulse that ends in the middle of the low phase (see DTC: precharge kick at the timed edge). The dtc bench at ss_125C_1v71 now gives 10 bits and an INL of 0.22 ps. Growing the MIM of bits 0 to 2 to make up the difference would have worked at one corner only, because the deficit moved with the corner.
