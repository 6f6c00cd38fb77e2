# DTC on the quiet supply with a packaged ground

The DTC, the detector and the reference buffer now share vddq, a pin of their own, so the logic's residue-dependent current never flows through the DTC's supply. The dtc bench was moved onto the same footing as the chip: vddq, vddd (the selector's output buffers that drive fb) and the logic's pair vddl and vssl each come through the package, and the chip ground vss returns to the board through 1 nH and 0.2 ohm as well. Before, vss was node 0 and the code drivers sat on an ideal ground.

## Supply sensitivity

After the code sweep the bench raises the vddq pin by 10 mV for two edges, one at code 1023 and one at code 0, and measures code 0 again once the pin is back. scripts/dtc_inl.py interpolates the two slopes by delay to the top of the 174 ps window and prints supply_ps_per_mv. In the dtc bench at tt_27C_1v80 (schematic) the delay moves by -0.357 ps/mV at code 0 and -0.590 ps/mV at code 1023, and by -0.46 ps/mV at the top of the window. That is about 0.08 % of the delay per mV, so 3 mV of droop that follows the residue would already use the whole 1.5 ps INL row. Nothing on vddq may therefore switch with the residue, and the refspur bench has to carry the vddq coupling of the detector and the reference buffer.

## Linearity moved

The same bench gave a worse INL once the ground was packaged.

| Run at tt_27C_1v80 (schematic) | inl_ps | bow_ps | cpu_s |
|---|---|---|---|
| dtc bench before, vddd and an ideal ground, 79 codes (sign-off run) | 0.63 | | |
| dtc bench, vddq and packaged ground, 79 codes | 0.95 | 0.91 | 304 |
| dtc bench, vddq and packaged ground, 40 codes | 1.02 | 0.96 | 170 |
| the same deck with vss tied to node 0 (hand run) | 0.88 | 0.88 | 93 |

The row (1.5 ps) still holds, but the bow is above the 0.7 ps that the spur budget assumes. The ground return alone is worth about 0.14 ps of INL. The rest of the rise from 0.63 ps came with the other changes to the bench (the code drivers' own packaged pair, the damped package decoupling and the fb buffers sharing vss), which we have not split apart yet. The 40-code run starts its window at code 28 where the 79-code run started at 25, which moves the endpoint line and accounts for the small step between those two rows. Note also that the packaged ground nearly doubles the bench's CPU time.

## Results

From the dtc bench with its 38 codes (schematic, nominal sample).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| inl_ps (row: at most 1.5) | 0.99 | 0.78 | 1.08 |
| bow_ps | 0.95 | 0.74 | 0.96 |
| range_ps (row: at least 180) | 398.8 | 645.2 | 212.4 |
| bits (row: at least 9) | 10 | 10 | 10 |
| pedestal_code, code_174 | 28, 468 | 16, 286 | 63, 901 |
| supply_ps_per_mv | -0.47 | -0.62 | -0.30 |
| cpu_s | 150 | 187 | 174 |

The slow corner's run took 187 CPU seconds, over the 3-minute budget, where the 41-code run of the same corner took 174. CPU time on this shared machine scatters by about 10 % from run to run, so the bench sits right at its budget. At the fast corner the window starts at code 63 (13 ps above code 0), because no code between 32 and 63 is swept.

## Fewer codes

To stay under 3 CPU minutes a run, the sweep now holds 38 codes (written by scripts/dtc_sequence.py): every bit weight, code 28 for the pedestal at typical, both sides of every carry into bit 6 and up to 896, then 928 and 1023. The codes at 64k + 32 and the other codes below 32 were dropped, because they show no carry that the remaining pairs miss. Code 928 closes the window at the fast corner, which ends near code 904, so the window does not stretch to 1023 there.
