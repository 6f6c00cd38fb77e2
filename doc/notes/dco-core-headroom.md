# DCO core starved by the standard PMOS threshold

The first core used pfet_01v8 and nfet_01v8 cross-coupled pairs (W 40 um and 20 um, L 0.15 um) under the mirrored top source. In a hand run of the dco bench at tt_27C_1v80 the top node sat at 1.75 V, the tail was deep in triode, the core drew 1.3 mA instead of 5.5 mA, and the kick decayed in about 3 ns.

The cause is the stack. The top source (pfet_01v8, W 8 um, L 1 um units) needs about 1.44 V of gate drive for its 50 uA a unit, so it wants 0.3 to 0.5 V of its own, and the standard pfet at L 0.15 um conducts only 9 uA/um at 0.9 V. Both pairs together needed more than the 1.3 V left above the tail.

We moved both pairs to the low-threshold devices: nfet_01v8_lvt (W 60 um, L 0.15 um) and pfet_01v8_lvt (W 120 um, L 0.35 um, the shortest that device allows). The top node now sits near 1.5 V with the tail in saturation, the core draws 5.2 mA, and the tank swings 2.2 V peak to peak differentially at 2.93 GHz at typical.
