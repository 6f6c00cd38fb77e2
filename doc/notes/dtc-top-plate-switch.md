# DTC: top-plate PMOS switches swamped the unit load

The first cut put a 2 um PMOS between x and each MIM unit. In the on state the switch added its gate channel and both junctions, about 4 fF, to the 2.6 fF MIM, so a unit loaded x with 6.5 fF. The dtc experiment deck at tt_27C_1v80 gave an LSB of 1.4 ps, four times the target, and the delay per code fell by 30 % from code 4 to code 512.

The fix was to switch the bottom plate with a 0.84 um nfet to ground. Its gate sits at full vddd, so it is strong for its size, and its parasitics sit on the bottom plate, where the on switch shorts them. The LSB became 0.34 ps with a 14 um driver.
