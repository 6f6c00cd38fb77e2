# Divider chain on the bias cell at the crossings

## What was seen

At the crossing ss_n40C_1v71 (ss, -40 C, 1.71 V, resistors and capacitors high) the divider chain of the analog top never counted once the bias cell itself fed it. The dtc_fb bench, biased and loaded as plumb_edge wires the chain (bias cell, lane buffers into 200 fF a pin, window counter on ph0), gave no fb edge in 120 ns, with vbn at 0.864 V (signoff sim with benches/crossings.toml, DTC extracted). Every divider bench had biased vbn from a stand-in, the unit NMOS fed from vdda through a res_high_po, which gave 0.895 V there, and with it the same chain counted.

At ff_125C_1v71 the divide-by-2 itself stopped, with the stand-in as well: its latches did not regenerate and the differential swing died away to 0.003 mV, so ph0 never toggled (Divider chain at the crossings). The div2 rows, which run each process corner at -40 and 125 C and 1.71 and 1.89 V, missed at ff with 125 C for the same reason.

## Cause

The bias cell made vbn from its beta multiplier, whose current goes as 1 / (mu R^2). Cold raises the mobility and the slow resistors raise R, so the unit current fell to 31 uA at ss_n40C_1v71, against 50 uA at typical and 65 uA at ff_125C_1v71. The converters' tails (six units) and the divide-by-2 then ran at 0.6 of their design current. The converter's mirror turns off slowly at that current, so its output node no longer fell below the first inverter's threshold for long. ph0's low time shrank to nothing and the modulus counter's clock saw no low phase. The divider's swing fell to 366 mV as well. A copy of the deck without the DTC and the detector, run for 50 ns at the crossing's model cards, showed ph0 never below 1.15 V and no tc edge; with the stand-in, ph0 was low for 24 % of its period and tc came every 14 cycles.

The latch at fast and hot is a separate fault. Its hold pair (two fingers, 8 um) carried 0.55 mA a side at balance with a large overdrive, so its transconductance times the load of about 420 ohm came to about 1 at ff, 125 C, 1.71 V, with the resistors low and the mobility low (a hand estimate from the run's node voltages: 0.83 V from gate to source, 2.18 mA into both latches). The pair could no longer restore the state it held, and the swing decayed over a few nanoseconds.

## Fix

- vbn now comes from its own leg in the bias cell: the unit NMOS diode fed from vdda through a res_high_po (0.35 by 16 um) and a 4 um PMOS switch that opens with en low, with a clamp on vbn. Its current, (vdda - vgs) / R, is 50 uA at typical and stays within 40 to 64 uA over 1.71 to 1.89 V, -40 to 125 C and the three process corners, where the beta multiplier's spans 31 to 82 uA. vbp, which feeds only the DCO's tail, still comes from the beta multiplier, so the DCO is unchanged.
- The divide-by-2's hold pairs have three fingers (12 um) in place of two, which raises their gain by about the square root of 1.5 for the same current.

The divider benches (div2, converter, phases, dtc_fb) now bias vbn from the bias cell itself.

## Attempts

Each run below is a copy of the dtc_fb deck without the DTC and the detector, run for 50 ns at the point's model cards (schematic), or the div2 deck's 2.94 GHz part alone.

| Change | Point | Result |
|---|---|---|
| converter tail of 8 units, beta multiplier | ss_n40C_1v71 | ph0 low for 12 % of its period, no tc edge |
| converter tail of 10 units, beta multiplier | ss_n40C_1v71 | ph0 low for 18 %, no tc edge |
| divide-by-2 tails of 16 units in place of 24 | ff_125C_1v71 | swing 49 mV, latch still dead |
| hold pairs of 3 fingers | ff_125C_1v71 | swing 410 mV, ph0 low for 33 % |
| hold pairs of 4 fingers | ff_125C_1v71 | swing 430 mV, ph0 low for 34 % |
| vbn leg of 0.35 by 18 um with a 2 um switch, hold pairs of 3 | 12 points of the three process corners at -40 and 125 C and 1.71 and 1.89 V, and both passive crossings at typical | tc every 14 cycles at every point, ph0 low for 21 % of its period at ss_n40C_1v71 and 26 to 33 % elsewhere; 44.4 uA at typical |

More converter current alone was not enough, and it would have raised the converters' power at every corner. The leg of 18 um gave 44.4 uA at typical because of its switch's drop, so the resistor was shortened to 16 um and the switch widened to 4 um, which gives 50.5 uA (operating point, typical).

## Results

The dtc_fb bench (signoff sim on the circuits of 0e1876c, schematic with the DTC extracted, 120 ns) now gives 12 fb edges and 12 DTC output edges at each of the twelve points of the three process corners at -40 and 125 C and 1.71 and 1.89 V, with the corner's resistors and capacitors. vbn lies between 0.879 and 0.927 V, and the narrowest DTC output pulse is 3811 to 4365 ps.

| Corner | -40 C, 1.71 V | -40 C, 1.89 V | 125 C, 1.71 V | 125 C, 1.89 V |
|---|---|---|---|---|
| tt_27C_1v80 | 12 | 12 | 12 | 12 |
| ss_125C_1v71 (ss, resistors high) | 12 | 12 | 12 | 12 |
| ff_n40C_1v89 (ff, resistors low) | 12 | 12 | 12 | 12 |

In the 50 ns copy of the deck without the DTC and the detector, ph0 is now low for 26 % of its period at ss_n40C_1v71, 32 % at tt_27C_1v80 and 32 % at ff_125C_1v71, and tc comes every 14 cycles at each.

The point ss at -40 C and 1.71 V is the crossing ss_n40C_1v71, and ff at 125 C and 1.71 V is ff_125C_1v71. The crossings page gives the four crossings of `make crossings` on the mended chain. The div2 bench, now on the bias cell, reads 1 at 2.5, 2.94 and 3.3 GHz at every one of the twelve points (signoff sim on the same circuits, and the clean-clone run of 1a8344e, schematic), so the three div2 rows hold at every corner.

## What it costs

The leg moves the chain's current at the sign-off corners, where the beta multiplier held about 50 uA at each: 50.5 uA at tt_27C_1v80, 40.0 uA at ss_125C_1v71 and 63.8 uA at ff_n40C_1v89. The loop bench's power (clean-clone run of 1a8344e, schematic with the DTC extracted) reads 28.32, 21.73 and 35.09 mW at tt, ss and ff, against 28.35, 23.60 and 31.73 mW in the run of 3dc3bda. At ff_n40C_1v89 the ten-cycle run of 1a8344e gave 9 good cycles of 10: the error reached +0.96 ps on the tenth, where the detector decided early. The bench's zero was fitted without the analog top's wire load on clk_ref, 1.05 ps off at that corner, and with the load in the fit the run gives 10 at every corner (clean-clone run of d004c47; Detector fit: clk_ref without the analog top's wire).
