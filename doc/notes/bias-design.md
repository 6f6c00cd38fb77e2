# Bias generator

The bias is a beta multiplier. A diode-connected unit NMOS (W 4 um, L 1 um) and four such units with a res_high_po in their source share vbn, and a pair of unit PMOS devices (W 8 um, L 1 um) mirrors the current between the two legs. The current settles where the gate voltage difference equals the drop on the resistor, which gives 50 uA at typical. Both legs are made of unit devices, so vbn and vbp are exactly the gate voltages of a unit NMOS and a unit PMOS carrying that current, as the consumers expect.

With en low, vbn is clamped to vss and vbp to vdda and the core draws no current. When en rises, a weak, long PMOS pulls a sense node up, which turns on a small NMOS that pulls vbp down. The PMOS pair then drives vbn up, and once vbn carries current it holds the sense node low and the start-up leg turns off. The leg draws about 1 uA while enabled.

## Results

Schematic, measured by the bias bench with both supplies ramped over 1 us, en rising at 3 us, and 2 pF of MOS decoupling on each line. The current is that of a unit NMOS on vbn and a unit PMOS on vbp, each with its drain at mid-rail. start_ok is 1 when the NMOS current 2 us after en is within 5 % of its final value and above half the nominal current. The power excludes the unit PMOS.

| Corner | i_unit_ua (N, P) | start_ok | power_mw |
|---|---|---|---|
| tt_27C_1v80 | 50.7, 50.7 | 1 | 0.185 |
| ss_125C_1v71 | 49.1, 49.4 | 1 | 0.171 |
| ff_n40C_1v89 | 51.7, 51.4 | 1 | 0.197 |

At the crossings (ss and ff, each with high and low resistance, at -40 C and 125 C, at 1.71 V and 1.89 V, 16 runs) it starts every time, and the current stays within 30 uA (ff or ss, high resistance, -40 C, 1.71 V) and 83 uA (low resistance, 125 C, 1.89 V), which is 0.60 to 1.66 times nominal. The current with en low is under 0.1 nA.
