# Blocks at the crossings of the specification's ranges

This file is written by `make crossings` (scripts/crossings.py) from its runs, so edit the generator rather than the file.

The three sign-off corners pair each process extreme with one end of the supply and temperature ranges, and they move the resistors and capacitors with the transistors. The specification's ranges allow other pairings, and a block can work at all three corners and still fail at one of them. The bias current moves most, because res_high_po and the transistors drift apart, and it spans about a factor of two over these crossings. We run each block's shortest bench once at four crossings, outside CI, through `signoff sim` with the configuration benches/crossings.toml, which adds these corners to the sign-off configuration.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | What it is |
|---|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 V | -40 C | high | the slow corner made cold |
| ff_125C_1v71 | ff | 1.71 V | 125 C | low | the fast corner made hot, at low supply |
| tt_27C_1v80_rc_high | tt | 1.80 V | 27 C | high | typical transistors, slow passives |
| tt_27C_1v80_rc_low | tt | 1.80 V | 27 C | low | typical transistors, fast passives |

Every figure comes from the schematics with estimated wire loads (schematic), one run for each bench and crossing, on the nominal sample with seed 1. A row is one of the limits file that the bench feeds, judged by `signoff sim` itself. Most block benches feed no row, and for those we give the bench's own sign that the block works (for example start_ok of the bias bench, the division checks of div2, or a rail step that settles within one reference period of 10 ns in the decap bench), marked as a bench flag. The detector bench has no such flag, because its sign_errors counts the sweep's steps that fall between zero and the offset, so it is nonzero wherever the offset is. A run that failed still shows what its deck printed before it stopped, and a figure that rests on a failed measure is meaningless there (for example 1e+12). CPU time is that of `signoff sim` and its simulator together.

## Summary

| Bench | ss_n40C_1v71 | ff_125C_1v71 | tt_27C_1v80_rc_high | tt_27C_1v80_rc_low |
|---|---|---|---|---|
| dco | met | met | met | met |
| dtc | met | met | met | met |
| dco_start | met | met | met | met |
| div2 | met | failed | met | met |
| converter | ran | ran | ran | ran |
| dtc_fb | missed | missed | met | met |
| bbpd | ran | ran | ran | ran |
| window_counter | met | met | met | met |
| refbuf | ran | ran | ran | ran |
| decap | met | met | met | met |
| bias | met | met | met | met |

The 44 runs took 124.3 CPU minutes in all.

## ss_n40C_1v71

ss, 1.71 V, -40 C, resistors and capacitors high (schematic).

| Bench | Figures | Row or flag | Limit | Value | Result | CPU s |
|---|---|---|---|---|---|---|
| dco | f_low_ghz 2.4472, f_high_ghz 3.1839, band_overlap_pct 58.48, f_mid_ghz 2.9299, kfine_khz -72.455, swing_v 1.974, swing_low_bias_v 1.5954, power_mw 6.3381 | row dco_low_edge | at most 2.88 | 2.447196 GHz | met on the schematic | 171 |
|  |  | row dco_high_edge | at least 3 | 3.183921 GHz | met on the schematic |  |
|  |  | row dco_band_overlap | at least 30 | 58.48022 % | met on the schematic |  |
| dtc | inl_ps 1.2022, range_ps 691.66, bits 10, bow_ps 1.1497, lsb_ps 0.6972, power_mw 0.83806 | row dtc_inl | at most 1.5 | 1.2022 ps | met on the schematic | 213 |
|  |  | row dtc_range | at least 180 | 691.659 ps | met on the schematic |  |
|  |  | row dtc_bits | at least 9 | 10 bits | met on the schematic |  |
| dco_start | gate_settle_ns 140.94, grow_ns 0.3195, swing_start_v 1.0031 | bench flag grow_ns | measured | 0.3195 | met | 386 |
| div2 | phase_spacing_min_ps 169.99, phase_spacing_max_ps 170.15, cml_swing_mv 366.1, div_swing_mv 470.17, power_div_mw 3.1258 | bench flag div_ok_2g94 | at least 1 | 1 | met | 10 |
|  |  | bench flag div_ok_2g5 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_3g3 | at least 1 | 1 | met |  |
| converter | spacing_error_ps 0.24778, delay_ps 165.8, power_each_mw 0.64308 | no row |  |  | ran | 10 |
| dtc_fb | fb_edges 4, out_edges 4, min_width_ps 19660 | bench flag edges_passed | at least 1 | 0 | missed | 384 |
| bbpd | offset_ps 3.7656, window_ps 0.21875, sign_errors 4, power_mw 0.01665 | no row |  |  | ran | 88 |
| window_counter | count1 37, expected1 37, count2 1100, expected2 1100, window_margin_ps 244.4 | bench flag count_error | at most 0 | 0 | met | 450 |
| refbuf | delay_ps 219.6, duty_pct 50.141, slope_v_per_ps 0.011256, power_mw 0.033503 | no row |  |  | ran | 7 |
| decap | load_ma 8.1916, droop_mv 54.391, droop_bare_mv 81.15, settle_bare_ns 9.5972 | bench flag settle_ns | at most 10 | 2.0277 | met | 2 |
| bias | i_unit_ua 31.11..31.138, i_off_ua 6.9978e-06, power_mw 0.10798 | bench flag start_ok | at least 1 | 1 | met | 3 |

## ff_125C_1v71

ff, 1.71 V, 125 C, resistors and capacitors low (schematic).

| Bench | Figures | Row or flag | Limit | Value | Result | CPU s |
|---|---|---|---|---|---|---|
| dco | f_low_ghz 2.7333, f_high_ghz 3.4443, band_overlap_pct 77.285, f_mid_ghz 2.9373, kfine_khz -86.198, swing_v 2.0174, swing_low_bias_v 1.845, power_mw 9.6074 | row dco_low_edge | at most 2.88 | 2.733298 GHz | met on the schematic | 167 |
|  |  | row dco_high_edge | at least 3 | 3.444258 GHz | met on the schematic |  |
|  |  | row dco_band_overlap | at least 30 | 77.28476 % | met on the schematic |  |
| dtc | inl_ps 1.1724, range_ps 266.85, bits 10, bow_ps 1.056, lsb_ps 0.2621, power_mw 0.71987 | row dtc_inl | at most 1.5 | 1.1724 ps | met on the schematic | 186 |
|  |  | row dtc_range | at least 180 | 266.847 ps | met on the schematic |  |
|  |  | row dtc_bits | at least 9 | 10 bits | met on the schematic |  |
| dco_start | gate_settle_ns 162.61, grow_ns 0.0275, swing_start_v 1.9412 | bench flag grow_ns | measured | 0.0275 | met | 676 |
| div2 | phase_spacing_min_ps 163.56, phase_spacing_max_ps 1e+12, cml_swing_mv 7.9394, div_swing_mv 42.129, power_div_mw 3.7188 | run | finishes | the measure t0, t_ph0, t_ph1, t_ph2, t_ph3 found nothing, and other figures rest on it; see build/sim/crossings/ff_125C_1v71/div2/spec/div2/ff_125C_1v71/run.log; Error: measure  t0  when(WHEN) : out of interval; meas tran t0 when v(ph0)=8.550000e-01 rise=20 failed!; Error: measure  t_ph0  when(WHEN) : out of interval | failed | 9 |
|  |  | bench flag div_ok_2g94 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_2g5 | at least 1 | 0 | missed |  |
|  |  | bench flag div_ok_3g3 | at least 1 | 1 | met |  |
| converter | spacing_error_ps 0.15653, delay_ps 165.3, power_each_mw 0.76711 | no row |  |  | ran | 10 |
| dtc_fb | fb_edges 0, out_edges 0, min_width_ps 1e+06 | bench flag edges_passed | at least 1 | 0 | missed | 341 |
| bbpd | offset_ps 4.8047, window_ps 0.10938, sign_errors 4, power_mw 0.018035 | no row |  |  | ran | 80 |
| window_counter | count1 37, expected1 37, count2 1100, expected2 1100, window_margin_ps 235.14 | bench flag count_error | at most 0 | 0 | met | 442 |
| refbuf | delay_ps 163.73, duty_pct 50.095, slope_v_per_ps 0.011097, power_mw 0.037366 | no row |  |  | ran | 6 |
| decap | load_ma 9.0615, droop_mv 63.776, droop_bare_mv 98.312, settle_bare_ns 9.0229 | bench flag settle_ns | at most 10 | 2.0655 | met | 2 |
| bias | i_unit_ua 64.78..65.415, i_off_ua 0.00017214, power_mw 0.22654 | bench flag start_ok | at least 1 | 1 | met | 3 |

## tt_27C_1v80_rc_high

tt, 1.80 V, 27 C, resistors and capacitors high (schematic).

| Bench | Figures | Row or flag | Limit | Value | Result | CPU s |
|---|---|---|---|---|---|---|
| dco | f_low_ghz 2.4342, f_high_ghz 3.1597, band_overlap_pct 68.287, f_mid_ghz 2.9351, kfine_khz -85.788, swing_v 2.0583, swing_low_bias_v 1.6157, power_mw 8.4925 | row dco_low_edge | at most 2.88 | 2.434152 GHz | met on the schematic | 155 |
|  |  | row dco_high_edge | at least 3 | 3.159682 GHz | met on the schematic |  |
|  |  | row dco_band_overlap | at least 30 | 68.28691 % | met on the schematic |  |
| dtc | inl_ps 0.8031, range_ps 548.23, bits 10, bow_ps 0.7558, lsb_ps 0.5449, power_mw 0.96547 | row dtc_inl | at most 1.5 | 0.8031 ps | met on the schematic | 208 |
|  |  | row dtc_range | at least 180 | 548.234 ps | met on the schematic |  |
|  |  | row dtc_bits | at least 9 | 10 bits | met on the schematic |  |
| dco_start | gate_settle_ns 141.54, grow_ns 0.2117, swing_start_v 1.4666 | bench flag grow_ns | measured | 0.2117 | met | 413 |
| div2 | phase_spacing_min_ps 169.96, phase_spacing_max_ps 170.17, cml_swing_mv 394.42, div_swing_mv 497.61, power_div_mw 3.5937 | bench flag div_ok_2g94 | at least 1 | 1 | met | 11 |
|  |  | bench flag div_ok_2g5 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_3g3 | at least 1 | 1 | met |  |
| converter | spacing_error_ps 0.27294, delay_ps 162.15, power_each_mw 0.73817 | no row |  |  | ran | 9 |
| dtc_fb | fb_edges 12, out_edges 12, min_width_ps 4703 | bench flag edges_passed | at least 1 | 1 | met | 358 |
| bbpd | offset_ps 0.17383, window_ps 0.0039062, sign_errors 0, power_mw 0.018861 | no row |  |  | ran | 105 |
| window_counter | count1 37, expected1 37, count2 1100, expected2 1100, window_margin_ps 235.68 | bench flag count_error | at most 0 | 0 | met | 457 |
| refbuf | delay_ps 176.83, duty_pct 50.102, slope_v_per_ps 0.011788, power_mw 0.037541 | no row |  |  | ran | 8 |
| decap | load_ma 8.3131, droop_mv 64.724, droop_bare_mv 97.905, settle_bare_ns 10.285 | bench flag settle_ns | at most 10 | 1.8225 | met | 2 |
| bias | i_unit_ua 40.55..40.668, i_off_ua 0.00033107, power_mw 0.14802 | bench flag start_ok | at least 1 | 1 | met | 3 |

## tt_27C_1v80_rc_low

tt, 1.80 V, 27 C, resistors and capacitors low (schematic).

| Bench | Figures | Row or flag | Limit | Value | Result | CPU s |
|---|---|---|---|---|---|---|
| dco | f_low_ghz 2.7444, f_high_ghz 3.4623, band_overlap_pct 76.176, f_mid_ghz 2.9313, kfine_khz -80.658, swing_v 2.3679, swing_low_bias_v 2.0712, power_mw 10.502 | row dco_low_edge | at most 2.88 | 2.744424 GHz | met on the schematic | 157 |
|  |  | row dco_high_edge | at least 3 | 3.46231 GHz | met on the schematic |  |
|  |  | row dco_band_overlap | at least 30 | 76.17591 % | met on the schematic |  |
| dtc | inl_ps 1.0228, range_ps 278.82, bits 10, bow_ps 1.0128, lsb_ps 0.2746, power_mw 0.73043 | row dtc_inl | at most 1.5 | 1.0228 ps | met on the schematic | 214 |
|  |  | row dtc_range | at least 180 | 278.816 ps | met on the schematic |  |
|  |  | row dtc_bits | at least 9 | 10 bits | met on the schematic |  |
| dco_start | gate_settle_ns 138.42, grow_ns 0.2789, swing_start_v 2.3374 | bench flag grow_ns | measured | 0.2789 | met | 764 |
| div2 | phase_spacing_min_ps 170.04, phase_spacing_max_ps 170.1, cml_swing_mv 357.83, div_swing_mv 441.82, power_div_mw 4.5187 | bench flag div_ok_2g94 | at least 1 | 1 | met | 10 |
|  |  | bench flag div_ok_2g5 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_3g3 | at least 1 | 1 | met |  |
| converter | spacing_error_ps 0.15553, delay_ps 148.58, power_each_mw 0.86387 | no row |  |  | ran | 8 |
| dtc_fb | fb_edges 12, out_edges 12, min_width_ps 4703.8 | bench flag edges_passed | at least 1 | 1 | met | 365 |
| bbpd | offset_ps 0.097656, window_ps 0.0078125, sign_errors 0, power_mw 0.018851 | no row |  |  | ran | 104 |
| window_counter | count1 37, expected1 37, count2 1100, expected2 1100, window_margin_ps 235.69 | bench flag count_error | at most 0 | 0 | met | 447 |
| refbuf | delay_ps 168.75, duty_pct 50.11, slope_v_per_ps 0.011804, power_mw 0.039163 | no row |  |  | ran | 7 |
| decap | load_ma 10.558, droop_mv 75.071, droop_bare_mv 116.64, settle_bare_ns 9.0463 | bench flag settle_ns | at most 10 | 2.1344 | met | 2 |
| bias | i_unit_ua 63.471..63.755, i_off_ua 3.2682e-05, power_mw 0.2322 | bench flag start_ok | at least 1 | 1 | met | 3 |

## Misses and failures

- dtc_fb at ss_n40C_1v71, missed: bench flag edges_passed 0 (at least 1).
- div2 at ff_125C_1v71, failed: the measure t0, t_ph0, t_ph1, t_ph2, t_ph3 found nothing, and other figures rest on it; see build/sim/crossings/ff_125C_1v71/div2/spec/div2/ff_125C_1v71/run.log; Error: measure  t0  when(WHEN) : out of interval; meas tran t0 when v(ph0)=8.550000e-01 rise=20 failed!; Error: measure  t_ph0  when(WHEN) : out of interval; bench flag div_ok_2g5 0 (at least 1).
- dtc_fb at ff_125C_1v71, missed: bench flag edges_passed 0 (at least 1).

What is known of each cause is in the design notes of the blocks concerned.
