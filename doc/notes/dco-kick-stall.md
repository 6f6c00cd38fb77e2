# Large initial-condition kick stalls the operating point

The dco bench starts the tank with `.ic` on both tank nodes. With 1.1 V and 0.5 V (a 0.6 V kick around a 0.75 V common mode) ngspice spent over ten CPU minutes in the operating point at tt_27C_1v80 with the low-threshold core and never reached the transient.

The held nodes most likely force the low-threshold pairs far into conduction against the tail, so gmin stepping crawls. A kick of 0.9 V and 0.6 V converges in well under a second, and the tank still settles within the 1.8 ns that the bench allows at all three corners, so the bench and benches/dco_tune.sp use that. Keep the kick small when the core changes.
