# CI: the drawn DTC's run at ss_125C_1v71 timed out

The landing check of 0cf925e failed after 117 minutes. Its signoff/dtc.toml run stopped the dtc bench at ss_125C_1v71 after the bench's 15 minutes, so the spec check gave no figure there, and the layout fault could then catch nothing, because its row failed without the fault too. In the main configuration the spec check failed only on listed rows, and the whole run took 600 CPU minutes against 552 in the clean-clone run before it.

The cause is the time the runs took, not the deck. The dtc bench's nominal run took 8 to 10 CPU minutes at each corner in the clean-clone runs, and the same run at tt_27C_1v80 took 2.6 CPU minutes (158 s of deck and 72 s of fit, dtc bench, single-corner run) on another machine of this kind with little else running, where the model bench at the same corner took 539 CPU s against 1,896 in the landing run. We have not told apart how much of that factor of three is the machine and how much the load. In the landing run the drawn DTC's configuration had one core, beside a main configuration whose runs start processes of their own (the model bench's fit chains and simulator groups, the loop and dtc benches' fits beside their decks), so more processes asked for the cores than there were, and a 15-minute limit left no room.

We changed two things.

- Both configurations set `patience = 2`, which doubles every time-out. A run that hangs still fails, and the longest limit, the settling run's 60 minutes, becomes 120, the whole of CI's.
- signoff starts runs in the order of the locked rows, which puts the settling run at ss_125C_1v71, the longest, among the last, about 34 minutes into the run. `.ci/run` now gives the main configuration half as many runs again as there are cores (12 on 8), so the settling runs start early and the others share the cores around them. A schedule of the last run's CPU times with the cores shared evenly gave 93 minutes in place of 106 on 8 cores, with the bring-up bench included.

The model bench's fits also run in seven processes instead of three (each phase sample, the DTC curve and the timing noise on their own), which shortens the model bench and so the tail fault's three runs at the end. The fitted figures and rows at tt_27C_1v80 came out the same as in the clean-clone run (frac_spur_dbc -48.23, lms_cycles 20269, jitter_ps 0.2657, model bench, single-corner run).

The clean-clone run of b5336f1, with both changes and the new flow and bring-up benches, ended signoff/dtc.toml at SIGNOFF PASS and the main configuration at SIGNOFF OPEN with every fault caught, in 61.6 minutes of wall time on 8 cores and 413.9 CPU minutes. The drawn DTC's three runs took 3.7 to 3.8 CPU minutes each there, and the settling run at ss_125C_1v71 27.2 CPU minutes against 19.7 alone, so sharing the cores this way costs up to about half as much CPU again.

Both changes have since been undone. With every bench in one process and CI counting the flow's threads and the DTC's configuration against the cores, no run shares a core, so the time-outs are set from each run's CPU alone with patience 1 (CI time against its budget).
