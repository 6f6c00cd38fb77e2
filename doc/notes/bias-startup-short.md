# bias: start-up kick held the core in a low state

The first start-up leg turned on an NMOS between vbp and vbn while the sense node was high. At ff, -40 C and 1.71 V (both resistance corners), a hand run of the bias bench at that crossing settled at about 0.5 uA with vbp and vbn both near 0.59 V. The kick device held the two lines together, the PMOS pair could not reach its own gate voltage at that low supply and cold, and vbn never rose enough for the sense device to release the kick.

The kick now pulls vbp towards vss through a small NMOS (W 0.42 um, L 1 um), so the PMOS pair drives vbn up until the sense device turns the kick off. All 16 crossings then start, with 30 uA to 83 uA in the unit mirrors.

Note that ngspice stops with a fatal model check (negative Pclm) on the 20 um long start-up PMOS in the ss corner unless `set ng_nomodcheck` is given, as signoff does.
