# DTC: linearity at the slow corner

The first cut of the DTC met its rows at tt_27C_1v80 and ff_n40C_1v89 but missed two at ss_125C_1v71: the INL was 1.63 ps against 1.5 ps, and only 8 bits had the right weight against 9. Both came from the light bits 0 to 2 (see DTC: light low bits). Over 8 mismatch samples at tt_27C_1v80, six read 8 bits, always for bit 1, so there was no margin there either.

## Attempts

Every figure below is from the dtc bench at ss_125C_1v71, schematic. Attempts 2 and 3 ran the deck that signoff writes for that corner with the candidate cell in place, and attempts 1 and 4 ran through signoff itself.

| Attempt | INL (ps) | Bow (ps) | Bits | LSB (ps) | Range (ps) | Delay at code 0 (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|
| 1 | 1.63 | 0.80 | 8 | 0.628 | 623.2 | 588.4 | 0.79 |
| 2 | 2.60 | 2.56 | 10 | 0.537 | 501.3 | 877.0 | 1.01 |
| 3 | 0.94 | 0.88 | 10 | 0.652 | 642.3 | 633.6 | 0.94 |
| 4 | 0.22 | 0.20 | 10 | 0.643 | 647.1 | 613.3 | 0.96 |

Attempt 1 is the first cut. Bits 0 to 3 each had one full precharge pair and the large bits shared one pair between eight units. pre came from a 1 um / 2 um inverter and was still rising when x began to fall. Three mismatch samples at this corner gave INL of 1.77, 1.60 and 1.60 ps, and one of them read 8 bits.

Attempt 2 gave every unit its own precharge pair and drove pre through a tapered chain (2, 6 and 18 um nfets), with the driver gate taken from pre so that the precharge was off before x moved. The carries were right and all 10 bits had their weight, but the kick from the precharge PMOS turning off reached x at the start of the timed edge and bent the whole curve (see DTC: precharge kick at the timed edge).

Attempt 3 kept the units of attempt 2 and made the precharge a pulse that ends in the middle of the low phase, with the driver gate back on the short chain from the input. The driver nfet went from 12 um to 11 um to win back the range that the extra precharge junctions cost. The step at every carry inside the window (codes 16 to 283) came within 0.2 ps of the LSB, where in attempt 1 the step from 255 to 256 was 1.06 ps over it, so the INL was set by the bow.

Attempt 4 made the restoring stage 4 um / 20 um in place of 1 um / 5 um, so that its delay grows less with the slope of x, and set the driver nfet to 10.5 um for the extra load that the stage puts on x. The driver nfet has since gone to 8 um for the bottom-plate load (see DTC: range short at the fast corner).

## Attempt 4 at every corner

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| INL over 174 ps (ps) | 0.63 | 0.22 | 0.81 |
| Bow (ps) | 0.58 | 0.20 | 0.73 |
| Bits with the right weight | 10 | 10 | 9 |
| LSB (ps) | 0.393 | 0.643 | 0.207 |
| Range (ps) | 399.5 | 647.1 | 211.7 |
| Delay at code 0 (ps) | 460.5 | 613.3 | 334.7 |
| Power (mW) | 0.89 | 0.96 | 0.84 |

Over 8 mismatch samples at tt_27C_1v80 every sample has all 10 bits in the weight window, and the INL spans 0.61 to 0.75 ps with the bow at 0.56 to 0.65 ps.

The slow corner had the most margin of the three. The bow at ff_n40C_1v89 was 0.73 ps, just over the 0.7 ps target, because the window there covered nearly the whole range. Bit 0 at that corner was below the bench's resolution, as noted in the DTC design.
