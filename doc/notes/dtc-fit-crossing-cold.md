# The dtc bench's fit check at ss, -40 C, 1.71 V

The rerun of `make crossings` on the circuits of 0e1876c, with the DTC extracted, stopped the dtc bench at ss_n40C_1v71: its check of the model's DTC curve against the random-order sweep read +0.449 ps at code 256, where the bench allows 0.2 ps, so it printed no INL, range or bits there. The three sign-off corners read 0.068 to 0.138 ps (dtc bench, clean-clone run of 543b4f8), and the other three crossings passed. The check compares codes that the fit also measures, so the two decks disagree about the same code by more than the limit at that point, and why has not been traced. It is listed as crossing_dtc_fit_cold.
