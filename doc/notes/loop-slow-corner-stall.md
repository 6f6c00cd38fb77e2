# Ten-cycle run: no operating point at the slow corner

In the sign-off run of the second release the ten-cycle run met its rows at tt_27C_1v80 and ff_n40C_1v89, but at ss_125C_1v71 its prerun never left the operating point. The deck starts the tank and the divide-by-2 from `.ic` values, and ngspice failed dynamic gmin, true gmin and source stepping, then fell back to a transient operating point that was still running after 48 CPU minutes, so the bench hit its 60-minute limit.

What was tried, on copies of that run folder:

| Deck | Result |
|---|---|
| the same deck with Sparse 1.3 instead of KLU | same failure of every stepping method |
| `op` alone, no `.ic` | converges by dynamic gmin stepping in 5 s |
| divider `.ic` at the corner's 1.71 V rather than 1.8 V | same failure |

So the initial conditions together with the packaged grounds, the damped decoupling and the new leaves leave ngspice no path to a consistent point at this corner, while the unconstrained point is easy. The first release's deck had the same `.ic` and converged at ss, without the packaged grounds. The next step is to start the tank from a small charge kick after an unconstrained operating point, and to check that the warm-up still settles in five cycles. Until then the row that needs every corner (lock_corners) and the model's agreement at ss are listed as pending.
