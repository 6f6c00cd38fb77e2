# Planted fault on the DCO tail filter

The DCO's tail gate is fed from the bias cell through a low-pass near 100 kHz, a res_high_po of 0.35 by 220 um (about 200 kohm) into the gate capacitance of the tail and of xcfilter. The fault in tests/faults/dco_tail_filter_short.patch draws that resistor 22 um long. It is a dropped digit on one instance line and the netlist stays valid. The resistor carries no DC current into the gate, so the tail current, the tuning and the dco bench's rows do not depend on it. With about 20 kohm the corner moves up tenfold, to about 1 MHz, which is where the loop's own bandwidth sits. The bias cell's noise then reaches the tail current, and through the pushing the DCO frequency, over a band that the loop barely suppresses.

The model bench sees it because two of its fits run dco_core from the corner's netlist. `fit_pushing` measures the filter's corner with an .ac run from the bias output to the tail gate, and `fit_tail_noise` takes the tail current's noise from .noise with the filter in place. The jitter estimate turns that noise into DCO phase through the measured df/dI, so the tail part of jitter_ps grows. The entry in signoff/plumb_edge.toml expects the `jitter` row to fail. The patch is applied to a copy of the tree and is never a switch in the product.

## Results

The runs are the model bench through `signoff sim signoff/plumb_edge.toml model --corner C -j 1`, model on schematic fits, and every jitter figure is an estimate from .noise and the oscillator's impulse sensitivity. The faulty run was made in a copy of the tree with the patch applied by `patch -p1`. That copy was taken just before the detector fit moved to `trtol=3` (Block fits for the loop model, section CPU time), which moves the detector's offset by under 0.1 ps and leaves the jitter estimate alone.

| Figure, ff_n40C_1v89 | Clean | With the fault |
|---|---|---|
| tail filter corner (fit_pushing) | 134 kHz | 1.28 MHz |
| tail current noise at 1 MHz (fit_tail_noise) | 0.348 nA/rtHz | 1.47 nA/rtHz |
| tail and bias as phase noise at 100 kHz, 1 MHz | -69.2, -111.1 dBc/Hz | -67.7, -98.6 dBc/Hz |
| jitter_ps (row: at most 2.0 ps) | 1.56 (met) | 6.45 (missed) |
| jitter_tail_ps | 1.26 | 6.36 |
| jitter_deterministic_ps, jitter_reference_ps | 0.20, 0.34 | 0.19, 0.34 |
| frac_spur_dbc, dtc_gain_error_pct, lms_cycles | -44.7, 0.19, 3729 | -43.7, 0.22, 3718 |
| cpu_s | 674 | 773 |

Only the jitter moved by more than the scatter that any small change of the fits gives (Loop model, section CPU time). Every other model row stayed met, the DCO's tuning fit (coarse code 43, -83.69 kHz/LSB) came out the same, and so did the tail current noise at 10 kHz (13.7 nA/rtHz), which lies below both corners.

At tt_27C_1v80 we reran only the pushing, ISF and tail noise fits on the patched netlist and put them into the typical corner's fitted parameters. The corner moved from 103 kHz to 988 kHz, the tail current noise at 1 MHz from 0.146 to 0.657 nA/rtHz, and the model's jitter from 0.51 to 0.85 ps, with the tail part at 0.73 ps (the deterministic part taken out in quadrature, as the bench does). That still meets the row, so the fault relies on the fast corner, where the tail is already the largest source (tail current 5.65 mA, df/dI of -11.3 MHz/mA).

## Why not a phase dummy

A dummy load left off one phase in phase_select was the first candidate, since only the model sees the phase spacing. Each dummy is a few fF on a phase that carries about 35 fF, so the slip moves one phase by a few ps. We planted a 4 ps early phase 0 on top of the worst typical mismatch sample (seed 3, which already puts phase 3 6.8 ps late), which leaves phase 3 10.8 ps late and needs an offset of -30 codes against a pedestal of 25. The LMS took the offsets there and the worst spur of the sweep only rose from -49.2 to -45.9 dBc, well inside the -35 dBc row. A slip of the size a dummy makes is removed by the offsets, so it could not be a fault that the row must catch.
