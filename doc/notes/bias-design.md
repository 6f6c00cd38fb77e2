# Bias generator

The bias cell makes two lines. vbp, for the DCO's tail alone, comes from a beta multiplier. A diode-connected unit NMOS (W 4 um, L 1 um) and four such units with a res_high_po in their source share an inner node, and a pair of unit PMOS devices (W 8 um, L 1 um) mirrors the current between the two legs. The current settles where the gate voltage difference equals the drop on the resistor, which gives 50 uA at typical, and vbp is the gate of a unit PMOS carrying it.

vbn, for the divider chain (the divide-by-2, the lane buffers and the converters), comes from a unit NMOS diode fed from vdda through a res_high_po of 0.35 by 16 um and a 4 um PMOS switch. Its current, (vdda - vgs) / R, is 50 uA at typical and stays within 40 to 64 uA over 1.71 to 1.89 V, -40 to 125 C and the three process corners with their resistors. The beta multiplier's current goes as 1 / (mu R^2) and spans 31 to 82 uA over the same points, and at its low end, slow and cold, the converters lost their low time and the modulus counter stopped (Divider chain on the bias cell at the crossings).

With en low, the inner node and vbn are clamped to vss, vbp to vdda, and the switch opens, so the cell draws no current. When en rises, a weak, long PMOS pulls a sense node up, which turns on a small NMOS that pulls vbp down. The PMOS pair then drives the inner node up, and once it carries current it holds the sense node low and the start-up leg turns off. The leg draws about 1 uA while enabled. The vbn leg needs no start-up.

## Results

Schematic, measured by the bias bench with both supplies ramped over 1 us, en rising at 3 us, and 2 pF of MOS decoupling on each line (signoff sim at each corner, on the circuits of 0e1876c). The current is that of a unit NMOS on vbn and a unit PMOS on vbp, each with its drain at mid-rail. start_ok is 1 when the NMOS current 2 us after en is within 5 % of its final value and above half the nominal current. The power excludes the unit PMOS.

| Corner | i_unit_ua (N on vbn, P on vbp) | start_ok | power_mw |
|---|---|---|---|
| tt_27C_1v80 | 50.5, 50.7 | 1 | 0.276 |
| ss_125C_1v71 | 40.0, 49.4 | 1 | 0.239 |
| ff_n40C_1v89 | 63.8, 51.4 | 1 | 0.318 |

At the four crossings of `make crossings` the bench gives 42.3 and 31.1 uA (N, P) at ss_n40C_1v71, 49.8 and 65.4 at ff_125C_1v71, 45.5 and 40.5 at typical with the passives high, and 57.2 and 63.8 with them low, and starts every time. Operating points of the cell at the twelve points of the three process corners at -40 and 125 C and 1.71 and 1.89 V, with a unit NMOS at mid-rail (ngspice at each point's model cards), put the vbn current between 40.0 and 63.8 uA. Hand runs of the beta multiplier at sixteen crossings (ss and ff, each with high and low resistance, at -40 and 125 C and 1.71 and 1.89 V) started every time, with 30 to 83 uA. The current with en low is under 0.1 nA.
