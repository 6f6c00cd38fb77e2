# DCO with the coil at plus and minus 3 %

The coil's inductance may land 3 % either side of its 1 nH, which moves the tank by about 1.5 %. `make coil-tolerance` runs the dco bench at every corner with `coil_scale` at 0.97 and 1.03, which scales the coil's inductance and its series loss together, so its Q stays at 10. Every figure below comes from those runs (dco bench, schematic with estimated wire loads, bias cell feeding the tail).

| Corner | Coil | f_low_ghz (at most 2.88) | f_high_ghz (at least 3.00) | band_overlap_pct (at least 30) | band_fit_error_pct | cpu_s |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.97 nH | 2.622 | 3.354 | 72.8 | 0.015 | 128 |
| tt_27C_1v80 | 1.03 nH | 2.544 | 3.255 | 72.6 | 0.007 | 113 |
| ss_125C_1v71 | 0.97 nH | 2.471 | 3.195 | 66.3 | 0.057 | 117 |
| ss_125C_1v71 | 1.03 nH | 2.397 | 3.100 | 67.1 | 0.047 | 128 |
| ff_n40C_1v89 | 0.97 nH | 2.789 | 3.524 | 76.7 | 0.005 | 141 |
| ff_n40C_1v89 | 1.03 nH | 2.705 | 3.419 | 76.0 | 0.025 | 183 |

All six runs meet the three DCO rows. The binding cases are the high edge at the slow corner with a large coil (3.100 GHz, 3.3 % above the 3.00 GHz row) and the low edge at the fast corner with a small coil (2.789 GHz, 3.2 % below 2.88 GHz). The overlap hardly moves, because the coil scales every band by the same factor.
