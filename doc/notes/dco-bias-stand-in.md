# DCO tail: the bias cell in place of the stand-in

The dco bench and benches/dco_tune.sp (which scripts/dco_tune.py runs for every DCO fit) used to bias the tail from one unit PMOS diode into a res_high_po. Its current follows the supply and the threshold rather than the bias cell's beta multiplier, and at ff_n40C_1v89 the whole loop deck ran 0.4 % above the tuning deck at the same codes (2.947 GHz against 2.935 GHz). Both benches now take vbp from the bias cell itself, and dco_tune.py refuses a netlist without `bias`.

## Was the stand-in the cause?

No. We ran the new tuning circuit at ff_n40C_1v89 at coarse code 42, the code the old bench picked for 2.935 GHz, once with the bias cell and once with the old stand-in put back in its place (hand runs of the dco bench's circuit, schematic).

| Fine word | Bias cell | Stand-in | Difference |
|---|---|---|---|
| 206 | 2.948700 GHz | 2.948807 GHz | -0.11 MHz |
| 266 | 2.943891 GHz | 2.943995 GHz | -0.10 MHz |
| 326 | 2.939083 GHz | 2.939188 GHz | -0.11 MHz |

The two differ by 0.004 %, a hundredth of the offset. At the operating point of the same circuit they draw 4.83 mA and 4.77 mA from vdda with vbp at 0.323 V and 0.324 V, so at this corner the stand-in was a fair copy of the bias cell, and the current it gave cannot explain 0.4 %.

What did move is the bench around the tail. At code 42 and word 266 the old bench gave 2.935 GHz and the new circuit gives 2.944 GHz, 0.3 % higher, with the same bias either way. The new circuit differs from the old one in the bank code drivers (kit buffers on vdda at the banks), the packaged ground, the damped decoupling and the tail gate's low-pass, which now holds the gate firmly at twice the tank frequency. We have not split these apart. Against the 2.947 GHz of the loop's prerun, the new tuning circuit is within 0.1 %, which is the size of the frequency error that trapezoidal integration gives the tank at the loop's time step.

So the pending fast-corner offset should be checked once more with the loop's prerun on the new netlist, and closed if the two agree within 0.1 %.
