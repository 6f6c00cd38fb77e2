# Ten-cycle run: the model leaves the transistors at the slow corner

With the drawn DTC's extraction in the loop bench, the ten-cycle run at ss_125C_1v71 has ten good cycles, but the model started the same way no longer follows it, so model_agreement reads 42.51 % against its 20 % row (loop bench, extracted DTC, clean-clone run; 13.97 % at tt_27C_1v80 and 12.64 % at ff_n40C_1v89). The first live error also came out at 49.83 ps where the bench aims at 30 ps.

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| transistors (ps) | 49.83 | 40.44 | 40.46 | 42.64 | 31.08 | 31.37 | 32.77 | 16.39 | 21.92 | 22.92 |
| model (ps) | 49.83 | 46.67 | 44.38 | 42.16 | 37.09 | 34.80 | 32.48 | 27.83 | 25.02 | 22.51 |

The model descends smoothly, and the transistors leave it by -6.2, -3.9 and about 0 ps in turn, the residue's period of three cycles on 2N = 58.67 (-11.4 ps at cycle 8). That is the signature of a DTC error that depends on the code.

## Cause, as far as it is known

The bench fits the DTC with two runs, at codes 0 and 1023, and uses that line for the logic's preset gain, for placing the start error and for the model. The drawn DTC at ss_125C_1v71 is not straight over its whole range: against the line through its ends it bows up to 6.9 ps (code 575), and over the codes the loop uses (about 16 to 240) it rises 4 ps above the line (dtc bench in signoff/dtc.toml, extracted, clean-clone run). That is the size of the steps in the table. The schematic DTC, straighter at that corner, gave 13.22 % in the clean-clone run before the extraction went in. The INL row is not affected, because it is taken over the 174 ps window with its own endpoints.

## Fix

The comparison now runs the model on the model bench's block fits, the DTC curve among them. It read 60.57 % at ss_125C_1v71 with the previous DTC curve fit and 61.27 % with the present one, because the bow was not the cause. The deck's DTC delay follows the phase that launched fb, by up to 10 ps at this corner, and the phase fit's pointer spacings differ from the deck's by up to 5.5 ps. The runs and the split are in the note on the model on its block fits, and the row stays listed (model_agreement).
