# bbpd bench: skew of the stimulus edge pair

The bbpd bench first drove d_p and d_n from two complementary sources through kit buf_4 cells. The buffer's rising and falling delays differ by about 40 ps at tt_27C_1v80, so d_n crossed well after d_p and the measured offset (taken from d_p alone) read about 25 ps too high. The DTC's own outputs are aligned within a few ps.

The bench now runs a calibration transient first and shifts the d_n source by the measured pair skew (the tpair parameter), which leaves under 0.2 ps. The offset is measured from the mean of the two crossings.

Two ngspice control-language traps came up in the same bench. A `compose ... values` list with bare negative numbers is parsed as one subtraction, so every negative entry is written in parentheses. Vectors made with `let` belong to the current plot and vanish after the next `tran`, so the loop keeps its state in the const plot and carries each measure across with `set` before `setplot const`.
