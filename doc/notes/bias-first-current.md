# bias: first-cut current

The first cut of the bias core used a 12 um long, 1.41 um wide res_high_po for the degeneration resistor, from a hand estimate of the nfet's mobility. The bias bench at tt_27C_1v80 gave 37 uA in the unit mirrors against the 50 uA set in Block ports and nets (Supplies and bias). The beta multiplier's current goes as one over the resistance squared, so the resistor was shortened to 9.8 um (about 0.86 of the first value), which gives 50 uA.
