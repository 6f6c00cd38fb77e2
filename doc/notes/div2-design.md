# Divide-by-2, lane buffers and phase converters

The divider is a pair of CML latches in a master-slave loop. The master is transparent while tank_p is high and drives I (i_p, i_n); the slave is transparent while tank_n is high and drives Q (q_p, q_n), so Q lags I by one DCO half period. Each latch has a tail of 24 bias units (1.2 mA at typical), a 40 um lvt clock pair, a 12 um input pair, a 12 um hold pair and res_high_po loads near 480 ohm. The tails mirror vbn, whose current the bias cell sets as (vdda - vgs) over a res_high_po, and the loads are res_high_po too, so the swing follows the ratio of the two resistors and moves with the supply and the threshold. The hold pair has three fingers because with two its gain times the load fell to about 1 at ff, 125 C, 1.71 V and the latch stopped regenerating (Divider chain on the bias cell at the crossings).

The tank is coupled to the clock gates through 200 fF of MIM on each side, and the gates sit at 0.6 vdda from a res_high_po divider. We do this because the tank's 0.9 V common mode leaves the tail too little headroom (see the note on tail headroom). The coupling settles within about 2 ns of a start.

Each cml_buffer is a differential pair with a 40-unit tail (2 mA) and loads near 210 ohm. Each cml_to_cmos is an NMOS pair (6 um by 0.5 um) with a 6-unit tail into an lvt PMOS mirror, followed by two inverters. The first inverter is strong on top because the mirror output only falls to about 0.4 V.

## Starting a transient

The divider has no reset. For a known order of phases, start the transient with I and Q both low while tank_p is rising:

```
.ic v(i_p)=1.3 v(i_n)=1.8 v(q_p)=1.3 v(q_n)=1.8
```

Then the first edge is ph0, followed by ph1, ph2 and ph3, one half DCO period apart. With these nodes left free the divider still starts, but in either of its two states.

## Results

Measured by the div2 bench (schematic, with estimated wire loads) with vbn from the bias cell and a 1.0 V differential peak-to-peak sine through 100 ohm per side, through `signoff sim` at each corner's own temperature and supply, on the circuits of 0e1876c. Phase and swing figures are at 2.94 GHz. Power is per block (per buffer and per converter).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| div_ok_2g5, div_ok_3g3 | 1, 1 | 1, 1 | 1, 1 |
| phase_spacing_min_ps | 170.0 | 170.0 | 170.1 |
| phase_spacing_max_ps | 170.1 | 170.2 | 170.1 |
| cml_swing_mv (buffer output, single-ended) | 412 | 362 | 450 |
| divider swing, single-ended (mV) | 540 | 447 | 605 |
| power_div_mw | 4.19 | 3.07 | 5.64 |
| power_buf_mw | 3.55 | 2.65 | 4.75 |
| power_conv_mw | 0.75 | 0.60 | 0.94 |
| tank crossing to I or Q crossing (ps) | 55 | 67 | 45 |
| tank crossing to each phase (ps) | 189.9 | 265.3 | 141.2 |

The delay is taken from the tank crossing that clocks the edge (rising for ph0 and ph2, falling for ph1 and ph3) and is the same for all four phases within 0.3 ps. Most of it is in the converter (135 ps at typical). The div2 rows, which run each corner at -40 and 125 C and 1.71 and 1.89 V, read 1 at all twelve points and all three frequencies.

The converter's edge offset from mismatch is 3.1 ps sigma, above its 1 ps target (see the note on converter mismatch).
