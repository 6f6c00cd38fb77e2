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
| 2 | the bench as it now stands: tank pulse doubled to 20 mA so the tank is near its full swing at the earlier release (7.5 ns) | see below |
