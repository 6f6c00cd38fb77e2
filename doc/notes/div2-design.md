# Divide-by-2, lane buffers and phase converters

The divider is a pair of CML latches in a master-slave loop. The master is transparent while tank_p is high and drives I (i_p, i_n); the slave is transparent while tank_n is high and drives Q (q_p, q_n), so Q lags I by one DCO half period. Each latch has a tail of 24 bias units (1.2 mA at typical), a 40 um lvt clock pair, a 12 um input pair, an 8 um hold pair and res_high_po loads near 480 ohm. Because the tails are mirrored from a current set by a res_high_po and the loads are res_high_po too, the swing follows the ratio of the two resistors rather than the bias current.

The tank is coupled to the clock gates through 200 fF of MIM on each side, and the gates sit at 0.6 vdda from a res_high_po divider. We do this because the tank's 0.9 V common mode leaves the tail too little headroom (see the note on tail headroom). The coupling settles within about 2 ns of a start.

Each cml_buffer is a differential pair with a 40-unit tail (2 mA) and loads near 210 ohm. Each cml_to_cmos is an NMOS pair (6 um by 0.5 um) with a 6-unit tail into an lvt PMOS mirror, followed by two inverters. The first inverter is strong on top because the mirror output only falls to about 0.4 V.

## Starting a transient

The divider has no reset. For a known order of phases, start the transient with I and Q both low while tank_p is rising:

```
.ic v(i_p)=1.3 v(i_n)=1.8 v(q_p)=1.3 v(q_n)=1.8
```

Then the first edge is ph0, followed by ph1, ph2 and ph3, one half DCO period apart. With these nodes left free the divider still starts, but in either of its two states.

## Results

Measured by the div2 bench (schematic, with estimated wire loads) with a 1.0 V differential peak-to-peak sine through 100 ohm per side. Phase and swing figures are at 2.94 GHz. Power is per block (per buffer and per converter).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| div_ok_2g5, div_ok_3g3 | 1, 1 | 1, 1 | 1, 1 |
| phase_spacing_min_ps | 170.0 | 169.9 | 170.0 |
| phase_spacing_max_ps | 170.2 | 170.2 | 170.1 |
| cml_swing_mv (buffer output, single-ended) | 385 | 320 | 429 |
| divider swing, single-ended (mV) | 482 | 380 | 551 |
| power_div_mw | 4.00 | 2.94 | 5.36 |
| power_buf_mw | 3.38 | 2.52 | 4.51 |
| power_conv_mw | 0.63 | 0.50 | 0.81 |
| tank crossing to I or Q crossing (ps) | 50 | 58 | 42 |
| tank crossing to each phase (ps) | 209.5 | 297.5 | 153.4 |

The delay is taken from the tank crossing that clocks the edge (rising for ph0 and ph2, falling for ph1 and ph3) and is the same for all four phases within 0.2 ps. Most of it is in the converter (159 ps at typical).

The swing spread across corners comes mostly from the bench's bias stand-in, whose current is (vdd minus Vgs) over a resistor and so moves with supply and threshold. The real bias block holds its ΔV, so its spread should be smaller.

The converter's edge offset from mismatch is 3.1 ps sigma, above its 1 ps target (see the note on converter mismatch).
