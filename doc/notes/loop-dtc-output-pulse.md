# Ten-cycle run: a short pulse on the DTC output after fb falls

The first ten-cycle run at ff_n40C_1v89 found a feedback period of 6.64 ns, which would be a DCO at 4.4 GHz. The DTC output had an extra rising crossing every third cycle, about 0.4 ns after fb fell, when the code stepped down by several hundred codes. The DTC recharges the bottom plates of its switched-off units in a pulse at fb's falling edge, and a large change of the code there lifts out_p above out_n for about 0.2 ns.

The pulse comes about 5 ns after the detector's clock edge, while the sense amplifier is in precharge, so the loop never sees it. The script now takes, for each fb edge, the first DTC edge after it as the timed edge, and fails when an fb edge has none within 3 ns.
