# div2_cml: phase spacing skewed while the clock coupling settles

With 30 kohm feeds the clock coupling network had a time constant near 6 ns. The div2 bench at tt_27C_1v80, measuring from about 6 ns, gave spacings that alternated between 169.3 and 170.7 ps, because the clock gates were still moving to their DC level and shifted the crossing of clk_p and clk_n. A longer run showed the spacing settle to 170.03 to 170.11 ps after about 30 ns.

The feeds were cut to about 10 kohm (corner near 75 MHz against 200 fF, well below 2.5 GHz), and the bench now measures the spacing from the 20th rising edge of ph0 (about 14 ns). The spacing is then 170.0 to 170.2 ps at all three corners. A loop run should allow a few nanoseconds after start before it trusts the phase spacing.
