# Blocks at the crossings of the specification's ranges

This file is written by `make crossings` (scripts/crossings.py) from its runs, so edit the generator rather than the file.

The three sign-off corners pair each process extreme with one end of the supply and temperature ranges, and they move the resistors and capacitors with the transistors. The specification's ranges allow other pairings, and a block can work at all three corners and still fail at one of them. The bias current moves most, because res_high_po and the transistors drift apart, and it spans about a factor of two over these crossings. We run each block's shortest bench once at four crossings, outside CI, through `signoff sim` with the configuration benches/crossings.toml, which adds these corners to the sign-off configuration.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | What it is |
|---|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 V | -40 C | high | the slow corner made cold |
| ff_125C_1v71 | ff | 1.71 V | 125 C | low | the fast corner made hot, at low supply |
| tt_27C_1v80_rc_high | tt | 1.80 V | 27 C | high | typical transistors, slow passives |
| tt_27C_1v80_rc_low | tt | 1.80 V | 27 C | low | typical transistors, fast passives |

Every figure comes from the schematics with estimated wire loads (schematic), with the DTC from its extraction (make extracted), one run for each bench and crossing, on the nominal sample with seed 1. The div2 bench, whose rows carry a grid of temperatures and supplies, runs at the crossing's own temperature and supply alone. A row is one of the limits file that the bench feeds, judged by `signoff sim` itself. Most block benches feed no row, and for those we give the bench's own sign that the block works (for example start_ok of the bias bench, the division checks of div2, or a rail step that settles within one reference period of 10 ns in the decap bench), marked as a bench flag. The detector bench has no such flag, because its sign_errors counts the sweep's steps that fall between zero and the offset, so it is nonzero wherever the offset is. A run that failed still shows what its deck printed before it stopped, and a figure that rests on a failed measure is meaningless there (for example 1e+12). CPU time is that of `signoff sim` and its simulator together.

## Summary

| Bench | ss_n40C_1v71 | ff_125C_1v71 | tt_27C_1v80_rc_high | tt_27C_1v80_rc_low |
|---|---|---|---|---|
| dco | met | met | met | met |
| dtc | failed | met | met | met |
| dco_start | met | met | met | met |
| div2 | met | met | met | met |
| converter | ran | ran | ran | ran |
| dtc_fb | met | met | met | met |
| bbpd | ran | ran | ran | ran |
| window_counter | met | met | met | met |
| refbuf | ran | ran | ran | ran |
| decap | met | met | met | met |
| bias | met | met | met | met |

The 44 runs took 100.9 CPU minutes in all.

## ss_n40C_1v71

ss, 1.71 V, -40 C, resistors and capacitors high (schematic).

| Bench | Figures | Row or flag | Limit | Value | Result | CPU s |
|---|---|---|---|---|---|---|
| dco | f_low_ghz 2.4472, f_high_ghz 3.1838, band_overlap_pct 58.464, f_mid_ghz 2.9298, kfine_khz -72.448, swing_v 1.9749, swing_low_bias_v 1.5967, power_mw 6.4114 | row dco_low_edge | at most 2.88 | 2.447153 GHz | met on the schematic | 80 |
|  |  | row dco_high_edge | at least 3 | 3.183786 GHz | met on the schematic |  |
|  |  | row dco_band_overlap | at least 30 | 58.46443 % | met on the schematic |  |
| dtc |  | run | finishes | the command of bench dtc exited with 1: dtc bench: the model's DTC curve lies +0.449 ps off the random-order sweep at code 256, beyond 0.2 ps; see build/sim/crossings/ss_n40C_1v71/dtc/spec/dtc/ss_n40C_1v71/command.log | failed | 311 |
|  |  | row dtc_inl |  | 1 of 1 runs gave no value: at ss_n40C_1v71, the command of bench dtc exited with 1: dtc bench: the model's DTC curve lies +0.449 ps off the random-order sweep at code 256, beyond 0.2 ps; see build/sim/crossings/ss_n40C_1v71/dtc/spec/dtc/ss_n40C_1v71/command.log | not measured |  |
|  |  | row dtc_range |  | 1 of 1 runs gave no value: at ss_n40C_1v71, the command of bench dtc exited with 1: dtc bench: the model's DTC curve lies +0.449 ps off the random-order sweep at code 256, beyond 0.2 ps; see build/sim/crossings/ss_n40C_1v71/dtc/spec/dtc/ss_n40C_1v71/command.log | not measured |  |
|  |  | row dtc_bits |  | 1 of 1 runs gave no value: at ss_n40C_1v71, the command of bench dtc exited with 1: dtc bench: the model's DTC curve lies +0.449 ps off the random-order sweep at code 256, beyond 0.2 ps; see build/sim/crossings/ss_n40C_1v71/dtc/spec/dtc/ss_n40C_1v71/command.log | not measured |  |
| dco_start | gate_settle_ns 109.16, grow_ns 0.2765, swing_start_v 1.0026 | bench flag grow_ns | measured | 0.2765 | met | 155 |
| div2 | phase_spacing_min_ps 169.99, phase_spacing_max_ps 170.14, cml_swing_mv 386.62, div_swing_mv 526.71, power_div_mw 3.2765 | row div2_divides_low | at least 1 | 1 | met on the schematic | 7 |
|  |  | row div2_divides_band | at least 1 | 1 | met on the schematic |  |
|  |  | row div2_divides_high | at least 1 | 1 | met on the schematic |  |
|  |  | bench flag div_ok_2g94 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_2g5 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_3g3 | at least 1 | 1 | met |  |
| converter | spacing_error_ps 0.25719, delay_ps 166.23, power_each_mw 0.6684 | no row |  |  | ran | 8 |
| dtc_fb | fb_edges 12, out_edges 12, min_width_ps 4103.2 | bench flag edges_passed | at least 1 | 1 | met | 499 |
| bbpd | offset_ps 3.5742, window_ps 0.054688, sign_errors 4, power_mw 0.016634 | no row |  |  | ran | 50 |
| window_counter | count1 37, expected1 37, count2 1100, expected2 1100, window_margin_ps 244.4 | bench flag count_error | at most 0 | 0 | met | 347 |
| refbuf | delay_ps 219.72, duty_pct 50.141, slope_v_per_ps 0.011221, power_mw 0.033526 | no row |  |  | ran | 4 |
| decap | load_ma 8.1916, droop_mv 54.032, droop_bare_mv 78.52, settle_bare_ns 8.2516 | bench flag settle_ns | at most 10 | 2.1272 | met | 2 |
| bias | i_unit_ua 31.138..42.297, i_off_ua 8.2004e-07, power_mw 0.18052 | bench flag start_ok | at least 1 | 1 | met | 3 |

## ff_125C_1v71

ff, 1.71 V, 125 C, resistors and capacitors low (schematic).

| Bench | Figures | Row or flag | Limit | Value | Result | CPU s |
|---|---|---|---|---|---|---|
| dco | f_low_ghz 2.7333, f_high_ghz 3.4443, band_overlap_pct 77.317, f_mid_ghz 2.9373, kfine_khz -86.13, swing_v 2.016, swing_low_bias_v 1.8395, power_mw 9.6866 | row dco_low_edge | at most 2.88 | 2.733281 GHz | met on the schematic | 84 |
|  |  | row dco_high_edge | at least 3 | 3.444335 GHz | met on the schematic |  |
|  |  | row dco_band_overlap | at least 30 | 77.31733 % | met on the schematic |  |
| dtc | inl_ps 0.8894, range_ps 276.2, bits 10, bow_ps 0.7951, lsb_ps 0.2725 | row dtc_inl | at most 1.5 | 0.8894 ps | met on the schematic | 273 |
|  |  | row dtc_range | at least 180 | 276.197 ps | met on the schematic |  |
|  |  | row dtc_bits | at least 9 | 10 bits | met on the schematic |  |
| dco_start | gate_settle_ns 110.48, grow_ns 0.2045, swing_start_v 1.9337 | bench flag grow_ns | measured | 0.2045 | met | 164 |
| div2 | phase_spacing_min_ps 170.02, phase_spacing_max_ps 170.11, cml_swing_mv 327.95, div_swing_mv 425.76, power_div_mw 3.9012 | row div2_divides_low | at least 1 | 1 | met on the schematic | 7 |
|  |  | row div2_divides_band | at least 1 | 1 | met on the schematic |  |
|  |  | row div2_divides_high | at least 1 | 1 | met on the schematic |  |
|  |  | bench flag div_ok_2g94 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_2g5 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_3g3 | at least 1 | 1 | met |  |
| converter | spacing_error_ps 0.18269, delay_ps 169.69, power_each_mw 0.773 | no row |  |  | ran | 6 |
| dtc_fb | fb_edges 12, out_edges 12, min_width_ps 4264.8 | bench flag edges_passed | at least 1 | 1 | met | 515 |
| bbpd | offset_ps 4.8594, window_ps 0.21875, sign_errors 4, power_mw 0.018045 | no row |  |  | ran | 48 |
| window_counter | count1 37, expected1 37, count2 1100, expected2 1100, window_margin_ps 235.14 | bench flag count_error | at most 0 | 0 | met | 380 |
| refbuf | delay_ps 164.41, duty_pct 50.091, slope_v_per_ps 0.011166, power_mw 0.037405 | no row |  |  | ran | 4 |
| decap | load_ma 9.0615, droop_mv 62.982, droop_bare_mv 94.513, settle_bare_ns 8.0567 | bench flag settle_ns | at most 10 | 2.1106 | met | 2 |
| bias | i_unit_ua 49.837..65.413, i_off_ua 9.915e-05, power_mw 0.3119 | bench flag start_ok | at least 1 | 1 | met | 3 |

## tt_27C_1v80_rc_high

tt, 1.80 V, 27 C, resistors and capacitors high (schematic).

| Bench | Figures | Row or flag | Limit | Value | Result | CPU s |
|---|---|---|---|---|---|---|
| dco | f_low_ghz 2.4341, f_high_ghz 3.1596, band_overlap_pct 68.228, f_mid_ghz 2.935, kfine_khz -85.907, swing_v 2.0577, swing_low_bias_v 1.6135, power_mw 8.5704 | row dco_low_edge | at most 2.88 | 2.434133 GHz | met on the schematic | 82 |
|  |  | row dco_high_edge | at least 3 | 3.159633 GHz | met on the schematic |  |
|  |  | row dco_band_overlap | at least 30 | 68.22828 % | met on the schematic |  |
| dtc | inl_ps 0.5845, range_ps 628.22, bits 10, bow_ps -0.1267, lsb_ps 0.6263 | row dtc_inl | at most 1.5 | 0.5845 ps | met on the schematic | 314 |
|  |  | row dtc_range | at least 180 | 628.22 ps | met on the schematic |  |
|  |  | row dtc_bits | at least 9 | 10 bits | met on the schematic |  |
| dco_start | gate_settle_ns 97.957, grow_ns 0.2835, swing_start_v 1.48 | bench flag grow_ns | measured | 0.2835 | met | 146 |
| div2 | phase_spacing_min_ps 169.97, phase_spacing_max_ps 170.16, cml_swing_mv 421.28, div_swing_mv 549.71, power_div_mw 3.798 | row div2_divides_low | at least 1 | 1 | met on the schematic | 7 |
|  |  | row div2_divides_band | at least 1 | 1 | met on the schematic |  |
|  |  | row div2_divides_high | at least 1 | 1 | met on the schematic |  |
|  |  | bench flag div_ok_2g94 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_2g5 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_3g3 | at least 1 | 1 | met |  |
| converter | spacing_error_ps 0.28861, delay_ps 160.18, power_each_mw 0.76473 | no row |  |  | ran | 7 |
| dtc_fb | fb_edges 12, out_edges 12, min_width_ps 3965.4 | bench flag edges_passed | at least 1 | 1 | met | 603 |
| bbpd | offset_ps 0.18555, window_ps 0.0039062, sign_errors 0, power_mw 0.018865 | no row |  |  | ran | 51 |
| window_counter | count1 37, expected1 37, count2 1100, expected2 1100, window_margin_ps 235.68 | bench flag count_error | at most 0 | 0 | met | 307 |
| refbuf | delay_ps 177.56, duty_pct 50.095, slope_v_per_ps 0.011789, power_mw 0.037584 | no row |  |  | ran | 6 |
| decap | load_ma 8.3131, droop_mv 63.213, droop_bare_mv 93.676, settle_bare_ns 8.5628 | bench flag settle_ns | at most 10 | 1.9425 | met | 2 |
| bias | i_unit_ua 40.549..45.525, i_off_ua 1.1371e-06, power_mw 0.2299 | bench flag start_ok | at least 1 | 1 | met | 2 |

## tt_27C_1v80_rc_low

tt, 1.80 V, 27 C, resistors and capacitors low (schematic).

| Bench | Figures | Row or flag | Limit | Value | Result | CPU s |
|---|---|---|---|---|---|---|
| dco | f_low_ghz 2.7444, f_high_ghz 3.4622, band_overlap_pct 76.156, f_mid_ghz 2.9313, kfine_khz -80.612, swing_v 2.367, swing_low_bias_v 2.0654, power_mw 10.599 | row dco_low_edge | at most 2.88 | 2.74439 GHz | met on the schematic | 81 |
|  |  | row dco_high_edge | at least 3 | 3.462238 GHz | met on the schematic |  |
|  |  | row dco_band_overlap | at least 30 | 76.15575 % | met on the schematic |  |
| dtc | inl_ps 0.8774, range_ps 300.63, bits 10, bow_ps 0.7369, lsb_ps 0.2965 | row dtc_inl | at most 1.5 | 0.8774 ps | met on the schematic | 290 |
|  |  | row dtc_range | at least 180 | 300.635 ps | met on the schematic |  |
|  |  | row dtc_bits | at least 9 | 10 bits | met on the schematic |  |
| dco_start | gate_settle_ns 97.623, grow_ns 0.1453, swing_start_v 2.3359 | bench flag grow_ns | measured | 0.1453 | met | 281 |
| div2 | phase_spacing_min_ps 170.04, phase_spacing_max_ps 170.1, cml_swing_mv 397.13, div_swing_mv 518.91, power_div_mw 4.7156 | row div2_divides_low | at least 1 | 1 | met on the schematic | 8 |
|  |  | row div2_divides_band | at least 1 | 1 | met on the schematic |  |
|  |  | row div2_divides_high | at least 1 | 1 | met on the schematic |  |
|  |  | bench flag div_ok_2g94 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_2g5 | at least 1 | 1 | met |  |
|  |  | bench flag div_ok_3g3 | at least 1 | 1 | met |  |
| converter | spacing_error_ps 0.15303, delay_ps 146.66, power_each_mw 0.88738 | no row |  |  | ran | 6 |
| dtc_fb | fb_edges 12, out_edges 12, min_width_ps 4239.4 | bench flag edges_passed | at least 1 | 1 | met | 561 |
| bbpd | offset_ps 0.30078, window_ps 0.0078125, sign_errors 0, power_mw 0.018853 | no row |  |  | ran | 46 |
| window_counter | count1 37, expected1 37, count2 1100, expected2 1100, window_margin_ps 235.69 | bench flag count_error | at most 0 | 0 | met | 293 |
| refbuf | delay_ps 169.52, duty_pct 50.102, slope_v_per_ps 0.011766, power_mw 0.039206 | no row |  |  | ran | 6 |
| decap | load_ma 10.558, droop_mv 73.99, droop_bare_mv 112, settle_bare_ns 8.0811 | bench flag settle_ns | at most 10 | 2.1743 | met | 2 |
| bias | i_unit_ua 57.151..63.753, i_off_ua 1.0581e-06, power_mw 0.33522 | bench flag start_ok | at least 1 | 1 | met | 3 |

## Misses and failures

- dtc at ss_n40C_1v71, failed: the command of bench dtc exited with 1: dtc bench: the model's DTC curve lies +0.449 ps off the random-order sweep at code 256, beyond 0.2 ps; see build/sim/crossings/ss_n40C_1v71/dtc/spec/dtc/ss_n40C_1v71/command.log; row dtc_inl 1 of 1 runs gave no value: at ss_n40C_1v71, the command of bench dtc exited with 1: dtc bench: the model's DTC curve lies +0.449 ps off the random-order sweep at code 256, beyond 0.2 ps; see build/sim/crossings/ss_n40C_1v71/dtc/spec/dtc/ss_n40C_1v71/command.log (); row dtc_range 1 of 1 runs gave no value: at ss_n40C_1v71, the command of bench dtc exited with 1: dtc bench: the model's DTC curve lies +0.449 ps off the random-order sweep at code 256, beyond 0.2 ps; see build/sim/crossings/ss_n40C_1v71/dtc/spec/dtc/ss_n40C_1v71/command.log (); row dtc_bits 1 of 1 runs gave no value: at ss_n40C_1v71, the command of bench dtc exited with 1: dtc bench: the model's DTC curve lies +0.449 ps off the random-order sweep at code 256, beyond 0.2 ps; see build/sim/crossings/ss_n40C_1v71/dtc/spec/dtc/ss_n40C_1v71/command.log ().

What is known of each cause is in the design notes of the blocks concerned.
