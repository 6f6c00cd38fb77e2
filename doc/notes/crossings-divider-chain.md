# Divider chain at the crossings

Every row of the limits file that a block bench feeds holds at the four crossings (DCO band edges and overlap, DTC INL, range and bits). Two leaves of the divider chain stopped working there, though, and `make crossings` found both. Both are mended: the modulus counter in the note on the modulus counter at slow and cold, and the divide-by-2 in the note on the divider chain on the bias cell, which also mends the bias of the chain at slow and cold. The figures below are those of the faults, schematic, from the crossings runs before the mends and from copies of the div2 and dtc_fb decks that only add measures, run through `signoff sim` at the crossing, with vbn from the benches' stand-in of that time.

## div2_cml at ff, 125 C

At ff_125C_1v71 the div2 bench fails because ph0 never rises 20 times, and the division check at 2.5 GHz reads 0. The latches do not regenerate. The differential I swing starts from the deck's known state and dies away, while the clock at the clock gates is the same as at typical.

| Window | ff_125C_1v71 | tt_27C_1v80_rc_low |
|---|---|---|
| 2 to 4 ns | 294 mV | 802 mV |
| 6 to 8 ns | 25.7 mV | 804 mV |
| 10 to 12 ns | 0.81 mV | 804 mV |
| 16 to 20 ns | 0.003 mV | 804 mV |
| clock at the gates, 16 to 20 ns | 298 mV | 295 mV |

The figures are peak-to-peak, at 2.94 GHz. Moving one condition at a time from ff_125C_1v71 shows where the edge lies (swing from 16 to 20 ns):

| Change | Swing |
|---|---|
| none (1.71 V, 125 C) | 0.003 mV |
| 1.80 V | 0.08 mV |
| 1.89 V | 674 mV |
| 85 C | 597 mV |
| 27 C | 733 mV |

So the divider fails with fast transistors when hot, even at the nominal 1.8 V, and none of the sign-off corners reach that case because ff is paired with -40 C there. An ideal ground in place of the package model changes nothing. The converter bench passed at the same crossing only because it takes its edges from 5.7 to 13.8 ns, while the swing was still dying away. Downstream, the dtc_fb bench saw no fb edge at this crossing. The cause was the hold pair's gain, and its fix is a third finger (Divider chain on the bias cell at the crossings).

## mmd_tspc at ss, -40 C

At ss_n40C_1v71 the dtc_fb bench counts only 4 fb edges in 120 ns, where the other crossings give 12, so edges_passed reads 0. The phases are fine. ph0 rises 180 times in 120 ns (1.5 GHz) with 1.83 V peak-to-peak, and the divider's swing is 0.89 V. The counter's tc, however, rises only 4 times. The first fb edge comes at 24.9 ns and the next ones follow every 18.9 ns, which is about 28 cycles of ph0 where the modulus asks for 14. The window counter of the same leaf counts exactly at 1.8 GHz at this crossing (window_counter bench), so the fault lies in the modulus counter's count or reload, not in its clock.

Moving one condition at a time from ss_n40C_1v71 gives:

| Change | fb edges | tc edges | mid edges |
|---|---|---|---|
| none (1.71 V, -40 C) | 4 | 4 | 4 |
| 1.89 V | 12 | 12 | 13 |
| 27 C | 12 | 12 | 13 |

So the counter fails only when slow, cold and at low supply together. The cause was its clock buffer, not the count or reload, and the fix is in the note on the modulus counter at slow and cold, which also corrects the interval above (the edges came 28 ns apart, 42 to 43 cycles of ph0). doc/crossings.md now holds the runs of the mended chain.
