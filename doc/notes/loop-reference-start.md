# Ten-cycle run: the logic counted edges of a reference that was still starting

The loop filter is frozen for the warm-up by counting falling edges of clk_ref after reset. In the first run at tt_27C_1v80 the filter went live four cycles early, so the warm-up word already held a proportional step and every live cycle read as no correction. The reference buffer's input is AC-coupled and starts at its trip point, as a reference that has long been running, and clk_ref gives two or three edges that belong to no reference cycle before the first real one.

The deck now holds the logic in reset until 12 ns, after the first real reference edge, and the frozen cycles are counted from the release. The divider is released at the same moment in the prerun and in the live run, so the prerun still predicts the live run's feedback edges. The script also fails when the fine word moves during the warm-up.
