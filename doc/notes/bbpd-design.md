# Bang-bang detector

The detector is a StrongARM sense amplifier clocked by clk_ref, followed by an SR latch. While clk is low the amplifier's outputs (set_b, rst_b) and the pair drains are precharged to vddd. On the rising edge of clk the pair compares in_p and in_n, and one output falls. A small inverter on each output drives a NOR SR latch, which holds early and late as full-swing levels through the precharge half of the cycle.

The pair is driven by one inverter per side, crossed over, so d_p reaches the n side of the pair as a falling edge. The inverters and a MOS trim load on each pair gate delay the data by about as long as the amplifier takes to decide (near 50 ps after clk crosses mid-rail), which puts the decision point within about 0.1 ps of the pins' crossing at typical. They also keep the amplifier's kickback off the DTC outputs.

| Port | Direction | Description |
|---|---|---|
| clk | in | clk_ref, the rising edge samples |
| d_p, d_n | in | DTC outputs, the feedback edge rises on d_p |
| early | out | 1 when d_p was already high at the rising edge of clk |
| late | out | complement of early |
| vddd, vss | supply | |

## Timing

The logic samples early and late on the falling edge of clk, 5 ns after the decision. The bbpd bench checks at every corner that both outputs are full-swing and complementary at that edge. The latch powers up undecided (both outputs near 0.84 V in the operating point), so the first rising edge of clk must come before early and late are used. A deck that needs a defined first decision can set `.ic v(early)=1.8 v(late)=0` or the reverse.

## Results

Schematic, measured by the bbpd bench. The offset is the feedback edge's time after clk (mean of the d_p and d_n crossings against clk, all at mid-rail) at which the decision flips, so a positive offset means late edges are called early. The window is the final bracket of a bisection on the source delay, so it is an upper bound set by the bench's resolution and the simulator's time accuracy, not a noise-limited figure.

| Corner | offset_ps | window_ps | sign_errors | power_mw |
|---|---|---|---|---|
| tt_27C_1v80 | -0.035 | 0.008 | 0 | 0.019 |
| ss_125C_1v71 | -1.04 | 0.002 | 5 | 0.018 |
| ff_n40C_1v89 | -3.09 | 0.007 | 5 | 0.020 |

The trim loads do not track the amplifier's aperture across corners, so the offset moves by -1 ps at ss_125C_1v71 and -3 ps at ff_n40C_1v89. Every decision outside the offset is right, and the sign errors counted at those corners are the steps of the sweep between zero and the offset (for example -1 ps at the fast corner is called late). For the loop this is only a static phase offset. Shortening the trim length from 0.47 um to about 0.43 um would centre the spread (about +1.5 ps at tt, -1.6 ps at ff) but has not been run.

At tt_27C_1v80 the bisection hit one run that had not settled at the sampling time (source offset -0.035 ps), which lies inside the reported window.
