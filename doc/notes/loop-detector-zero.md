# Ten-cycle run: the detector's zero is not at the clock crossing

The first ten-cycle run at tt_27C_1v80 judged every cycle bad. The divider counted every ratio right, but the detector kept saying late while the measured error went from +24 ps down to -12 ps. The error was measured from the clk_ref crossing at half supply to the crossing of the DTC's out_p and out_n. The detector does not decide there: its sense amplifier resolves some tens of ps after clk_ref crosses, its input inverters are trimmed against that in the bbpd bench with kit-buffer drive, and in the loop the DTC's out_n leads out_p by 8 to 16 ps and clk_ref comes from the reference buffer with its own slope. Together these put the detector's zero about 12 ps before the clock crossing.

A static offset between reference and feedback does no harm in the loop, which simply locks 12 ps away. But a cycle's correction can only be judged against the error that the detector sees. The loop script now measures the detector's zero at the corner first: the reference buffer, DTC and detector, driven as in the loop, with the feedback edge sliding 2 ps a cycle over 80 cycles. The error at which the decision flips is printed as `detector_zero_ps` (-12.1 ps at typical) and every cycle's error is measured from it.
