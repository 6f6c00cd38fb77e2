# Lock flag with a DTC that cancels nothing

The first lock detector set the flag from the balance of early and late decisions alone. With the DTC gain at zero the detector sees the residue's sawtooth (about 77 ps either way on 2N = 58.7), the loop centres it, and early and late still come out near 128 of 256. That flag was set after two windows whatever the DTC did, and a settling run could pass on the flag without showing any cancellation.

The lock flag now also needs `corr_ok`, a small sum of s (r - 1/2) over the same window, where s is +1 for early and -1 for late and r is the residue of the edge that was judged. The residue is handed over from the fb domain with the decision, as for the LMS. A failing correlation clears the flag but leaves `balance_ok` set, so it never starts a relock. The bands and the handover are in the LMS note.

| Run (settle bench, tt_27C_1v80, DTC and detector on transistors, DCO model fitted) | DTC_GAIN | Lock |
|---|---|---|
| as in sign-off, gain from the fitted DTC step (391.149 fs a code) | 102263 | 5.1272 us, held for 256 cycles |
| gain forced to 0, 800 cycles (`--cycles 800`) | 0 | never set in 8 us |
| gain forced to half, 800 cycles | 51132 | never set in 8 us |

The last two runs are not part of CI. They used the settling script with the gain in its model parameters scaled, each in a folder of its own (17.5 and 18.0 CPU minutes). In both the fine word sat in two groups (184 to 187 and 202 to 204) over the last 256 cycles, while with the right gain it stayed within 192 to 196 over the 256 cycles after lock, bar one cycle.
