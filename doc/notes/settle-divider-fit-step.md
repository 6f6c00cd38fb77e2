# Settling run: the divider fit stopped at the fast corner

In the clean-clone sign-off run after the modulus counter got its four-stage clock buffer, the settling run at ff_n40C_1v89 failed before its loop ran. Its divider fit (mmd_tspc and phase_select on the packaged vddd and vss, driven by four kit buffers) stopped at 7.13 ns with "Timestep too small" on vss. The larger clock buffer draws sharper current edges through the 1 nH ground, and with a largest step of a twelfth of a DCO half period (14.2 ps) the integration lost its way. KLU or gear stopped the same way at other times.

The largest step is now a thirtieth of a half period (5.7 ps). The deck then runs at all three corners, and the delay from ph0 to fb moved by 0.4 ps at tt_27C_1v80 (160.60 to 160.22 ps) and 0.7 ps at ss_125C_1v71 (212.16 to 211.46 ps). At typical the coarser step had also left 0.4 ps between two successive edges, where the finer one gives 0.03 ps, so the figure is now more exact. The fit costs about a minute more a corner. A 1 GOhm shunt on every node (rshunt) also let the fast corner run at the old step, but it moved the first edge by 7 ps, and skipping gmin stepping only changed the operating point that the run started from, so neither was kept.
