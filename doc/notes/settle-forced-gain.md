# Settling run with the DTC gain forced

The lock flag must tell a loop whose DTC cancels the residue from one that only centres it. With the DTC gain at zero on 2N = 58.7 the detector sees the residue's sawtooth, about 77 ps either way, and the bang-bang loop still keeps early and late near 128 of 256, so a flag built on the balance alone is set after two windows as if all were well. The flag now also needs the correlation of the detector's sign with (r - 1/2) to be small over the window, and the settling run prints the rms phase error at the detector over its last 256 cycles (`residual_ps`).

Two make targets run the settling bench at tt_27C_1v80 with the gain that the logic gets forced, and the LMS off, so the gain stays there:

```
make settle-gain0        # DTC_GAIN = 0
make settle-gainhalf     # DTC_GAIN at half of its fitted value
```

They are the benches `settle_gain0` and `settle_gainhalf` in `signoff/plumb_edge.toml`, which no row uses. Everything else is the settling run as it is, so a run that never locks goes on to 22.6 us. The script prints `lock_holds` and `residual_ps` as usual, and with the gain forced it fails when a lock holds to the end.

## Results

A run that never locks takes about 2,260 cycles at about 2 CPU seconds each on the packaged deck, near 75 CPU minutes, so both benches now allow 120 minutes. The lock flag can rise only at the end of a 256-cycle window (5.127, 7.687 and so on up to 17.927 and 20.487 us), and a rise at 20.487 us can't hold for 256 cycles before 22.6 us. So a run that passes 17.93 us with the flag low can no longer end in a lock that holds.

| Target | Run | Deck | Ran to | Lock flag | residual_ps | Verdict |
|---|---|---|---|---|---|---|
| settle-gain0 | tt_27C_1v80, before the quiet supply and packaged grounds | logic with the correlation test, DTC, detector and reference buffer on vddd, ground ideal | 5.6 us, 560 cycles, then stopped | never rose (the balance-only flag of the first release rose at 5.13 us) | not reached | incomplete |
| settle-gain0 | tt_27C_1v80, start error 29.87 ps | every pin and ground packaged, fb and the code bits through 1 kohm into their kit cells (the attempt in Settling run, CPU time) | 18.22 us, 1,822 cycles, stopped by the bench's old 60-minute time-out | never rose, DTC code at the 10 ps pedestal (26) throughout | not printed | no lock that holds, but not run to its end |
| settle-gainhalf | tt_27C_1v80, start error 29.82 ps | the settling deck as it is, every pin and ground packaged | 22.6 us, 2,260 cycles, to its end in 4577 CPU seconds (1933 ms a cycle) | never rose | 24.78 | no lock that holds, passed |

Both runs on the packaged deck are schematic DTC, detector and reference buffer with the fitted DCO model. The script prints its figures only at the end of a run, so a run stopped by the time-out is read from the model's edge trace, which records the lock flag at every fb edge.
