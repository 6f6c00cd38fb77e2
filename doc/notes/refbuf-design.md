# Reference buffer

The reference arrives as a 1.8 V square from a 50 ohm source. A 0.5 pF MIM capacitor couples it onto the input of the first inverter, which a 200 kohm res_high_po from its output biases at its own trip point. The input therefore swings about the trip point whatever the inverter's corner, which keeps the duty cycle near 50 %. Three more inverters, tapered by about 2.5, drive clk_ref into the detector's clock input and the logic's clock tree (about 30 fF).

The capacitor is large against the first gate, so the input keeps about 98 % of the source's swing and its edge rate, which sets the jitter that the first stage adds. The feedback resistor with the capacitor gives a 100 ns time constant, so the bias droops by under 50 mV in a half period. With the reference absent the first stage sits at its trip point and draws its crowbar current (near 0.1 mA).

## Results

Schematic, measured by the refbuf bench with the load described above. The delay runs from ref_in to clk_ref at mid-rail, and the slope is taken at the first stage's input as it crosses the trip point.

| Corner | delay_ps | duty_pct | slope_v_per_ps | power_mw |
|---|---|---|---|---|
| tt_27C_1v80 | 174 | 50.10 | 0.0118 | 0.038 |
| ss_125C_1v71 | 221 | 50.12 | 0.0112 | 0.034 |
| ff_n40C_1v89 | 136 | 50.07 | 0.0124 | 0.043 |

At the crossings (ss at -40 C with high resistance, ff at 125 C and 1.71 V with low resistance, ff at -40 C with high resistance, ss at 125 C with low resistance) the delay stays within 144 ps to 220 ps and the duty cycle within 50.05 % to 50.14 %.
