# bbpd: input offset from the sense amplifier's aperture

The first cut drove the StrongARM input pair straight from d_p and d_n. The bbpd bench at tt_27C_1v80 showed that it called the feedback edge early for edges that arrived up to 50 ps after clk crossed mid-rail. The sense amplifier integrates the input difference for its first tens of ps, until the pair drains fall by a threshold and the cross-coupled pair takes over, so its effective sampling instant is about 50 ps after the clock pin. A bang-bang loop only shifts its locked phase by this, but every decision in that span has the wrong sign against the pins.

We now delay the data by the same amount. One inverter per side, crossed over (d_p drives the n side of the pair), plus a small MOS trim load on each pair gate brings the offset to within 0.1 ps at typical. Two inverters a side overshot to about -17 ps, and the inverters' width barely moved the offset because their delay is mostly set by the input edge. The trim length is the fine knob, at about -0.4 ps per 10 nm of length.
