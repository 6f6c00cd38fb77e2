# Ten-cycle run: no operating point at the slow corner

In the sign-off run of the second release the ten-cycle run met its rows at tt_27C_1v80 and ff_n40C_1v89, but at ss_125C_1v71 its prerun never left the operating point. The deck started the tank and the divide-by-2 from `.ic` values, and ngspice failed dynamic gmin, true gmin and source stepping, then fell back to a transient operating point that was still running after 48 CPU minutes, so the bench hit its 60-minute limit.

What was tried first, on copies of that run folder:

| Deck | Result |
|---|---|
| the same deck with Sparse 1.3 instead of KLU | same failure of every stepping method |
| `op` alone, no `.ic` | converges by dynamic gmin stepping in 5 s |
| divider `.ic` at the corner's 1.71 V rather than 1.8 V | same failure |

So the initial conditions together with the packaged grounds, the damped decoupling and the new leaves left ngspice no path to a consistent point at this corner, while the unconstrained point is easy. The first release's deck had the same `.ic` and converged at ss, without the packaged grounds.

## Fix

The deck now has no `.ic` at all. It finds its own operating point, and two current pulses from the bench then start it. One puts 20 mA for 50 ps across the tank (tank_n to tank_p) at 0.1 ns, and one puts 1 mA for 200 ps across the master latch's outputs of the divide-by-2 (i_n to i_p), which sets the divider's state. Both sources are open from 0.4 ns on, so nothing ideal touches the IP in the warm-up or live cycles. The same deck runs at all three corners.

The divider's state does not matter to what is measured. It decides which tank edge the divide-by-2 toggles on, so it moves every feedback and DTC edge by a whole DCO period. The prerun has the same kick as the live run, so it predicts that shift, and every error is taken between edges of the live run itself.

## Attempts

| Attempt | What was changed | Result |
|---|---|---|
| 1 | on copies of the timed-out prerun at ss_125C_1v71: `.ic` removed, 10 mA for 50 ps across the tank and 1 mA for 200 ps across i_p and i_n, release still at 12 ns | operating point found and 35 ns run. Tank at 0.38 V differential peak after the kick, 0.66 V at 7 ns and 0.687 V from 10 ns on. DTC edges at 21.855 and 31.859 ns |
| 1b | as 1 with the divider pulse reversed | every feedback and DTC edge 340.9 ps (one DCO period) earlier, DCO 2.933600 against 2.933518 GHz between the two DTC edges (28 ppm) |
| 2 | the whole bench with the tank pulse doubled to 20 mA, so the tank is near its full swing by an earlier release at 7.5 ns | ss_125C_1v71: 10 good cycles, step_error_pct 11.91, start error 32.36 ps, cpu_s 1786. tt_27C_1v80: 10 good cycles, 11.66 %, but a start error of 41.14 ps, from the reference's falling start (see the note on the reference's first edge) |
| 3 | as 2 with the release back at 12 ns and the reference always starting on a rise, the bench as it now stands | ss_125C_1v71: 9 good cycles of 10, step_error_pct 15.44, start error 26.81 ps, cpu_s 1576 (see below). tt_27C_1v80: 10, 12.81 %, 30.08 ps, cpu_s 1565. ff_n40C_1v89: 10, 12.09 %, 33.56 ps, cpu_s 2374 |

In attempt 3 the tank stood at 0.690 V differential peak (within 0.3 %) and the DCO at 2.93496 to 2.93512 GHz over every warm-up period, so five frozen cycles are still enough. The first live error came out at 26.81 ps, 3.2 ps short of the 30 ps asked. Two things the prerun can't see move it by that much. The corrected fine word left the DCO 27 ppm fast (2.935079 GHz), which is 1.4 ps over five cycles, and the DTC's residual error follows the fractional residue, which after five cycles of 0.7 half periods sits half a half period away from that of the prerun's only feedback edge (the warm-up's errors spread over 3.3 ps). After nine corrections of about 2.9 ps the tenth error was +1.03 ps against the detector's zero from its own sweep (-19.18 ps), and the detector called it early. So in the whole deck the detector's zero sits at least 1 ps from where the sweep deck put it, and a cycle that ends that close to zero can't be judged by a sign dead zone of 0.2 ps. Runs with a larger start error (attempt 2) keep the tenth cycle 5.8 ps or more from zero and are judged good.
