# DTC: light low bits (open)

At tt_27C_1v80 the dtc bench showed bit 0 at about a quarter of its nominal weight and bit 1 at 75 %, so `bits` read 8. Part of it was the bench. Code 0 was measured on the very first rising edge of fb, which starts from the operating point, where the bottom plates and the local decoupling sit in a state that no later edge sees. The bench now holds code 0 for two unmeasured cycles before the sweep starts, which moved bit 0 from 0.08 ps to 0.17 ps.

The rest is in the cell and is not fixed. Bit 0 is still about half of its 0.34 ps nominal, bit 1 is 24 % light and bit 2 is 8 % light, while bit 3 and up are within 2 %. Bits 0 to 3 each carry one full-size precharge pair and one full-size control buffer, which the larger bits share between many units, so the low bits see more fixed parasitics per unit. With the 12 um driver the weights of bits 0 to 3 are 0.46, 0.80, 0.94 and 1.02 of nominal at tt_27C_1v80 and 0.49, 0.71, 0.86 and 0.98 at ss_125C_1v71. The deficits add up at every code that ends in a run of ones, so code 255 sits about 1 ps below code 256 at ss_125C_1v71. That step sets the INL there (1.63 ps against the 1.5 ps row), and bit 1 falls out of the 25 % window, so `bits` reads 8.

The fix we expect to work is to give every unit exactly the same parts: one precharge pair and a share of the control buffer for each unit of every bit, with a stronger driver on pre to carry the extra gates while still turning off ahead of the driver gate. Growing the MIM of bits 0 to 2 to make up the difference would also work at one corner, but the deficit moves with the corner.
