# Settling run: stopping the run after lock

A fixed run of 22.6 us costs about 2,260 reference cycles at 0.8 to 0.9 CPU seconds each, near 30 CPU minutes a corner, while the loop at tt_27C_1v80 locks near 5 us. The deck now stops itself 256 reference cycles after the first rise of lock (`stop when v(lock_a) > vdd/2`, then `stop when time > lock + 2.56 us` and `resume`), and still ends at 22.6 us when lock never comes.

The first run that stopped this way was reported as failed by the script, because ngspice prints `tran simulation interrupted` at every stop and the log check took that as a failure. The check now leaves that line out, and instead requires the `run_end` value that the deck prints after the last stop, so a run that dies part way still fails.
