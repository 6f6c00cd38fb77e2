# Ten-cycle run: start error placed 15 ps short at typical

The ten-cycle run asks for a 30 ps phase error at the detector on its first live cycle, and in the sign-off run of the first release it came out at 15.3 ps at tt_27C_1v80, 30.6 ps at ss_125C_1v71 and 34.6 ps at ff_n40C_1v89. The reference is placed from the prerun's DTC edges and the delay of the reference buffer, and that delay was wrong.

The script took the delay as the mean of the second to fourth rising crossings of clk_ref against the source's rises at 12, 22 and 32 ns. At typical the buffer gives one edge of its own at start-up (1.35 ns), so the crossings it took were those at 2.12, 12.17 and 22.17 ns. Each one was paired with the source edge a period later, which only cost a whole period that the placement then removed. But the first real edge at 2.12 ns comes 45 ps early, because the buffer's bias tee is still settling, and it pulled the mean 14 ps low. The live reference was placed 14 ps late, so the first live error came out about 15 ps small. The other corners were not rerun with the old script, so we do not know which edges it paired there.

The delay is now measured edge by edge. Each source rise from the third on (22 ns and later) is matched with the first clk_ref crossing within 1 ns after it, so start-up edges and the early first edge are both left out. In the prerun at typical this gives 165.7 ps where the old mean gave 151.7 ps.
