# Settling run with the DTC gain forced

The lock flag must tell a loop whose DTC cancels the residue from one that only centres it. With the DTC gain at zero on 2N = 58.7 the detector sees the residue's sawtooth, about 77 ps either way, and the bang-bang loop still keeps early and late near 128 of 256, so a flag built on the balance alone is set after two windows as if all were well. The flag now also needs the correlation of the detector's sign with (r - 1/2) to be small over the window, and the settling run prints the rms phase error at the detector over its last 256 cycles (`residual_ps`).

Two make targets run the settling bench at tt_27C_1v80 with the gain that the logic gets forced, and the LMS off, so the gain stays there:

```
make settle-gain0        # DTC_GAIN = 0
make settle-gainhalf     # DTC_GAIN at half of its fitted value
```

They are the benches `settle_gain0` and `settle_gainhalf` in `signoff/plumb_edge.toml`, which no row uses. Everything else is the settling run as it is, so a run that never locks goes on to 22.6 us. The script prints `lock_holds` and `residual_ps` as usual, and with the gain forced it fails when a lock holds to the end.

## Results

| Target | Run | lock_holds | residual_ps | Cycles | CPU s | Verdict |
|---|---|---|---|---|---|---|
