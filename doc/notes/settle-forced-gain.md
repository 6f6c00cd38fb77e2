# Settling run with the DTC gain forced

The lock flag must tell a loop whose DTC cancels the residue from one that only centres it. With the DTC gain at zero on 2N = 58.7 the detector sees the residue's sawtooth, about 77 ps either way, and the bang-bang loop still keeps early and late near 128 of 256, so a flag built on the balance alone is set after two windows as if all were well. The flag now also needs the correlation of the detector's sign with (r - 1/2) to be small over the window, and the settling run prints the rms phase error at the detector over its last 256 cycles (`residual_ps`).

Two make targets run the settling bench at tt_27C_1v80 with the gain that the logic gets forced, and the LMS off, so the gain stays there:

```
make settle-gain0        # DTC_GAIN = 0
make settle-gainhalf     # DTC_GAIN at half of its fitted value
```

They are the benches `settle_gain0` and `settle_gainhalf` in `signoff/plumb_edge.toml`, which no row uses. Everything else is the settling run as it is, so a run that never locks goes on to 22.6 us. The script prints `lock_holds` and `residual_ps` as usual, and with the gain forced it fails when a lock holds to the end.

## Results

Neither target has run to its end yet. One run of `settle-gain0` was started at tt_27C_1v80 with the logic's new lock flag (correlation and balance), before the quiet supply and the packaged grounds reached the settling deck, and it was stopped at 5.6 us of its 22.6 us to free the simulator for the acceptance runs. It prints no figures, so it shows only what the lock flag did up to then.

| Target | Deck | Ran to | Lock flag | residual_ps | Verdict |
|---|---|---|---|---|---|
| settle-gain0 | logic with the correlation test, DTC, detector and reference buffer on vddd, ground ideal | 5.6 us, 560 cycles, then stopped | never rose (the balance-only flag of the first release rose at 5.13 us) | not reached | incomplete |
| settle-gainhalf | | not run | | | not run |

At its rate then (1.2 CPU s a cycle) a run that never locks would cost about 45 CPU minutes, and at the rate of the settling run with the packaged grounds about 90, both estimates from the rate a cycle.
