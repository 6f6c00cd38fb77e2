# Settling run: the divider fit stopped at the fast corner

In the clean-clone sign-off run after the modulus counter got its four-stage clock buffer, the settling run at ff_n40C_1v89 failed before its loop ran. Its divider fit (mmd_tspc and phase_select on the packaged vddd and vss, driven by four kit buffers) stopped at 7.13 ns with "Timestep too small" on vss. The larger clock buffer draws sharper current edges through the 1 nH ground, and with a largest step of a twelfth of a DCO half period (14.2 ps) the integration lost its way. KLU or gear stopped the same way at other times.

The largest step is now a thirtieth of a half period (5.7 ps). With it the fit runs at all three corners. In the `signoff sim` settle runs made after the change it gave 120.56 ps at ff_n40C_1v89 and 212.23 ps at ss_125C_1v71, against 212.16 ps at ss in the clean-clone run with the old step; at tt the clean-clone run gave 160.60 ps. Copies of the clean-clone run's divider decks, run by hand at a 5.68 ps step, gave 160.22 ps at tt and 211.46 ps at ss, so the figure still moves by up to 0.8 ps with small changes of step, and it is good to about that. The settling run places its first edge by its own calibration from the measured crossings, so this enters only through the model's later edges, and the settle runs at ss and ff after the change locked at 10.25 and 5.13 us. A 1 GOhm shunt on every node (rshunt) also let the fast corner run at the old step but moved the first edge by 7 ps, and skipping gmin stepping only changed the operating point that the run started from, so neither was kept. The fit costs about a minute more a corner.

The whole sign-off run made after that change then stopped at tt_27C_1v80 in the same way, with the step of a thirtieth. Copies of its divider deck ran at a twentieth (stopped), a twenty-fourth, a thirty-sixth, a fortieth and a forty-eighth, and the four that ran gave 160.04 to 160.26 ps. The fit now tries a thirtieth, a thirty-sixth and a fortieth in that order, moves on only on "timestep too small", and prints the step that ran. A `signoff sim` settle run at tt_27C_1v80 then ran at a thirty-sixth (160.2 ps) and locked in 5.13 us with 0.78 ps rms at the detector over the last 256 cycles (29.6 CPU minutes).

The step fallback treats the symptom. The cause sits in the package model: the die's ground returns to the board through 1 nH with almost no capacitance beside it, so its common mode rings at tens of GHz after every sharp edge and the integration can't follow it. The settling run on the extracted DTC stopped the same way at 6.0 us at ss_125C_1v71 (DTC: extracted netlist). A die-to-board capacitance with its substrate resistance in the package model is the deeper fix, and the package now has it (Package: the die's ground through the paddle). With it every settle run on the extracted DTC ran the fit at its first step, a thirtieth. The fallback is kept, because it costs nothing when the first step runs.
