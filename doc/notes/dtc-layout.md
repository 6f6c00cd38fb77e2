# DTC layout

The DTC is drawn by layout/dtc.py with the klayout module, and `make layout` writes build/layout/dtc.gds with the top cell `dtc`. The script draws every device of spice/dtc.spice itself (transistors, both MIM capacitors and both poly resistors) on the kit's layers, because the kit's KLayout PCells need gdsfactory. The block is 131.8 um wide and 318.8 um tall (42,018 um2), and most of it is the capacitor array.

## Floorplan

The switched loads sit in an array of 34 x 34 positions on a 2.5 um x 7.3 um pitch: 32 x 32 units and a ring of dummies. The pitch is set by the 1.2 um spacing that the kit asks between MIM bottom plates in x, and by the bus slots of a row in y. Below the array are two rows of gates, the pulse-width resistor and six rows of the damped decap. The ks buffers sit to the right of the array, each beside a row of its own bit.

| Region | Contents |
|---|---|
| left of the array | vss and vddq trunks (met1, 1 um), then the bot trunks of bits 9 to 5 and the mid trunks, 1.2 um apart |
| array | 1023 units, 133 dummies, a met4 strap over every column joined above and below the array |
| right of the array | vss and vddq trunks, the ks trunks of bits 9 to 5 and the pre trunk |
| beside rows 1, 2, 10, 15, 16, 17 | the ks buffers of bits 9, 8, 7, 6, 5 and 0 to 4 |
| row A (below the array) | input chain, driver, restoring stage, output inverters and the transmission gate |
| row B | the precharge pulse generator and its 3 x 3 um MIM |
| below row B | res_high_po w=0.35 l=40, then 115 nfets w=5 l=4 in six rows and res_generic_po w=5 l=6 |

Every row, in the array and below it, has a met2 vss track along its p-tap at the bottom and a met2 vddq track along its n-tap at the top, and the supply trunks join them at both sides of the array. Each row carries its implant strips 0.13 um past both of its ends, so that nsdm and psdm reach past the ends of its taps and of its last diffusions by the 0.125 um that the kit asks (DTC layout: implants flush with the ends of the rows).

## Unit

A unit holds the 1 x 1 um MIM from x to bot, the switch nfet (bot to vss, gate ks) at the bottom and the two series pfets (vddq, ks, mid, pre, bot) at the top, under the capacitor. The top plate goes up through four via3 to the column's met4 strap, which is the x net. The bottom plate comes down through one via2 at the plate's lower extension to the unit's bot stub. Each unit has four vertical met1 stubs (ks, bot, mid and pre) that reach the met2 bus slots of its row, and the row places a via only where the unit joins a bus. A dummy carries the same plate, the same strap and the same wells and taps, with no transistors, and its plate is tied to its top plate by a via3 in the plate extension, so LVS drops it as a shorted device.

## Rows and buses

Each full row belongs to one bit and has one bus each for bot, mid, ks and pre. The rows are placed in mirror order about the centre of the array (from the bottom: 9 8 9 8 9 8 9 8 9 7 9 7 9 9 6 5, and the top half the mirror with the LSB row in place of 5), so every bit's centroid is the centre of the array to within half a row. The small bits sit near the centre, so their bot trunks are short.

The LSB row holds bits 0 to 4 as one group each, with bit 4 on both sides of bit 0 and the row's dummy: from the left 8 units of bit 3, 8 of bit 4, bit 0, the dummy, 8 of bit 4, 4 of bit 2 and 2 of bit 1. The bot and mid buses of these bits share the slots of the full rows as separate pieces, and each ks bus runs the whole row to its buffer. Bits 1 to 3 are off centre, which we accept because their weights are small and MIM gradients are weak, while a split group would need a bot bus several times longer per unit than in the full rows.

| Slot (y in the row, um) | Full row | LSB row |
|---|---|---|
| 1.15 | bot | bot of bits 1 to 4 |
| 1.95, 2.35 | vss | ks0, ks1 |
| 4.46 | ks | ks4 |
| 4.86 | pre | pre |
| 5.26 | mid | mid of bits 1 to 4 |
| 5.66, 6.06 | vss | ks2, ks3 |

The vss tracks in the full rows make every unit's stubs cross the same tracks as in the LSB row. The reason for these choices is in DTC layout: bottom-plate coupling.

Note that bot, mid and ks are each one net per bit in the schematic (the units are m multiples), so every unit's mid stub is tied to its bit's mid bus and the rows of a bit are joined by trunks. Without that, netgen would not merge the units' stacks.

## Periphery

The gates below the array and the ks buffers come from one row pattern: n devices above the row's p-tap, p devices below its n-tap, gates vertical, and each gate net on a poly bar in the gap, contacted at the gate's left end (first net) or right end (second net, as in the NAND and the transmission gate). Sources on a supply go to the taps on li, and every other contact leaves on a met1 column that a met2 track of the row joins. The driver nfet is DRIVER_N_FINGERS x DRIVER_N_WIDTH (4 x 1.75 um for w=7) and the driver PMOS DRIVER_P_FINGERS x 2.5 um (24 for w=60), so a new width is one line. The damping resistor of the decap is DAMP_LENGTH long (6 um for l=6) and runs to the right under both supply trunks, and a met1 strap brings its far end back to the vddq trunk. Note that a finger count can land a gate's tie column next to a tap pad of the row, which is a met1 spacing error (24 driver PMOS fingers with the old 3 um gate-stage PMOS did), so rerun DRC after any change of fingers in row A. The x net reaches the driver from the met4 strap joint under the array through via3 and via2. a and tr change rows on met3, and the pulse capacitor's top plate reaches the f track through a met3 island. Met3 outside the array is kept more than 1.2 um from every MIM bottom plate, as the kit asks.

## Checks

The figures below come from `signoff run` with `--only drc`, `--only lvs` and `--only pex` on this layout. LVS and the extraction used a copy of spice/dtc.spice with the estimated wire load group removed and xdrvn at w=8. With the 7 um driver that the drawn range later needed, the clean-clone sign-off run of signoff/dtc.toml also found 0 DRC errors and an LVS match against the committed spice/dtc.spice. After the driver PMOS went to 60 um with its gate stage doubled and the damping resistor to l=6, `--only drc` again gave 0 errors (22 s) and `--only lvs` a match (12 s), and the block kept its 131.8 by 318.8 um. Wiring capacitance is from Magic's extraction (capacitance only).

| Check | Result | CPU time |
|---|---|---|
| KLayout deck (sky130A_mr.drc, feol, beol, offgrid) | 0 errors | 11.0 s |
| Magic, drc(full) | 0 errors | 8.0 s |
| Implant enclosure of diff and tap, nsd.5a and psd.5a (`make layout-check`, which the two decks above leave out; clean-clone run of bc20fbb) | 0 and 0 edges | 0.25 s on the layout of d996431 |
| LVS, Magic extraction and netgen | match (ports, 1023 units merged by bit) | 6.7 s for the extraction |
| Extraction with capacitance | 7028 fF of wiring in all | 7 to 12 s for the run |

| Net | Extracted wiring capacitance |
|---|---|
| x | 639 fF, of which 0.28 to 0.35 fF a unit goes to that unit's bot and 207 fF to vss |
| pre | 1301 fF, mostly to the ks and mid buses beside it |
| ks9 | 1114 fF |
| bot, to nets other than x | 2.01 to 2.09 fF a unit for bits 4 to 9, 1.77 to 1.94 for bits 0 to 3 |
| damp | 193 fF |
| g, a, y | 6.3, 7.0, 7.1 fF |

The schematic's estimates were 20 fF on x and on pre, so the extracted netlist loads the driver and the pulse generator's last inverter much more than the schematic did. The extracted netlist also keeps the 133 dummies as capacitors with both plates on x.

Magic's flat extraction holds every unit as its own four devices (3456 transistors and 1157 capacitors in all). The dtc bench on it at tt_27C_1v80 (`signoff sim`, one thread) had not finished after 15 CPU minutes, the bench's limit, so the extracted netlist has to be reduced before the dtc_inl row can run on it.

## Extracted bench, first look

For a first look, the flat extraction above was reduced outside the project by merging each bit's identical devices into one with m and summing the capacitors between each pair of nets, dropping the shorted dummies, and the dtc bench ran on it through `signoff sim` with `extracted` pointing at the result. The figures are extracted (capacitance only, no wire resistance), with xdrvn at w=8 and no estimated loads. The schematic column is the same bench on that schematic copy.

| dtc bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ff_n40C_1v89, schematic |
|---|---|---|---|---|
| INL, endpoint fit (ps) | 0.83 | 0.68 | 1.29 | 0.87 |
| range (ps) | 393.3 | 701.5 | 218.0 | 276.2 |
| bits with the right sign and weight | 10 | 10 | 9 | 10 |
| delay at code 0 (ps) | 883.6 | 1214.4 | 659.4 | 345.3 |
| CPU time of the run (s) | 212 | 209 | 226 | 178 |

The INL row holds at all three corners, with the least margin at ff_n40C_1v89. Two things come from the drawing. The off units' floating bottom plates load x in series with their MIMs, which with x's own wiring doubles the delay at code 0 and takes the range at ff_n40C_1v89 from 276 to 218 ps, under the 225 ps that the 53-code pedestal needs. And the bottom plates of neighbouring rows couple (20 fF between bot8 and bot9 in all), so a floating bot sees a load that depends on which other bits are off. At ff_n40C_1v89 code 512 comes 1.73 ps earlier than code 511, against 0.13 ps on the schematic. The attempts at both are in DTC layout: bottom-plate coupling.
