# cml_to_cmos: mirror too low for the input pair

The first converter used a pfet_01v8 mirror of W 4 um and L 0.3 um. At that length the device's threshold is near 1 V, so the diode node sat at 0.46 V in the div2 bench at tt_27C_1v80 and the input pair, with its gates near 1.55 V, went into triode. The converter still switched, but slowly and with little gain.

The mirror is now pfet_01v8_lvt (W 12 um, L 0.35 um), whose diode sits near 1.1 V, so the input pair stays saturated at the divider's output common mode.
