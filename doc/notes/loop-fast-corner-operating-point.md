# Ten-cycle run: no operating point at the fast corner

With the drawn DTC's merged extraction in the loop bench, the ten-cycle run at ff_n40C_1v89 hit its 60-minute limit inside the prerun, which on the DTC schematic takes about 4 CPU minutes. The same happened on the schematic once the package gained its paddle ground (Package: the die's substrate to the paddle). Copies of the prerun cut to 3 ns and to an `op` alone showed why. ngspice failed dynamic gmin, true gmin and source stepping on the free-running deck, fell back to its transient operating point, and then went through the whole sequence again on each pass between the analog and event solutions at the logic's bridges. The deck's old form, with the old package and the DTC schematic, gets through source stepping and finds its point in 30 s.

| Deck copy at ff_n40C_1v89 (`op` only) | Result |
|---|---|
| old package, DTC schematic (as in the last clean-clone run) | source stepping completes, 30 s |
| paddle ground, DTC schematic, 3 ns transient | not done after 9 minutes |
| old package, merged extraction, 3 ns transient | not done after 9 minutes |
| paddle ground, merged extraction | every stepping method failed and the transient operating point ran 11 times in about 7 minutes before the run was stopped |
| as above with itl1=500 and itl6=200 | every stepping method failed once, and the transient operating point was still running when the run was stopped |
| as above with noopiter and gminsteps=50, or gmin=1e-11 and srcsteps=50 | every stepping method failed, 12 and 13 transient operating points |
| as above with Sparse instead of KLU | every stepping method failed once, and the transient operating point was still running when the run was stopped |
| as above with rshunt=1e12, KLU or Sparse | operating point in 12 to 15 s |

So the point itself is not hard to find, but the deck's stepping has no path through it once any small change moves the ground's or the DTC's nodes. The loop deck now sets `rshunt=1e12`. One teraohm from every node to ground draws under 2 pA at the highest supply. At tt_27C_1v80, where the deck finds its point either way, a copy of the clean-clone run's prerun without the shunt put the DTC's edge 0.007 ps and the tank's edges under 0.01 ps from the run with it (121 and 125 s of analysis), so the shunt only gives ngspice's stepping a path. A 1 GOhm shunt in the settling run's divider fit had moved the first edge by 7 ps (Settling run: the divider fit stopped at the fast corner), which is why the shunt is a thousand times larger and sits only in the loop deck.
