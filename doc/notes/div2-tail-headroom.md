# div2_cml: tail headroom with the clock taken straight from the tank

The first cut put the clock pair's gates straight on tank_p and tank_n. At the tank's common mode of 0.9 V the clock pair (lvt, 40 um) needs about 0.7 V of gate-source voltage for 0.6 mA, which left the mirrored tail with 0.15 to 0.2 V. The div2 bench at tt_27C_1v80 showed the tail node at 0.197 V, the divider drawing 17 % less than 48 units of bias, and the swing moving from 406 mV at ss_125C_1v71 to 634 mV at ff_n40C_1v89. A tail in triode no longer follows the bias current, so the swing stops tracking the load resistors.

The fix couples the tank through a 200 fF cap_mim_m3_1 on each side and sets the clock gates at 0.6 vdda from a res_high_po divider, through feeds of about 10 kohm. The tail now sits at 0.31 V (ss_125C_1v71) to 0.40 V (ff_n40C_1v89). The tank sees the coupling caps in series with the clock gates instead of the gates alone.
