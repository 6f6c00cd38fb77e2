# DTC: range short at the fast corner

With a 14 um driver nfet the experiment deck, which loads the kit's ff models with nominal MIM, gave 248 ps of range. The signoff corner ff_n40C_1v89 also takes the MIM to its low corner (-11 %), and the dtc bench there gave 176 ps, under the 180 ps row. The window of 174 ps above the pedestal did not fit either, so scripts/dtc_inl.py refused to give an INL.

The driver nfet then went to 12 um, which stretches every delay step by about 15 % at every corner. Range must be judged at the signoff corners, with the passives at their own corner, and never with plain ff models.

## Bottom-plate wiring

Once drawn, every unit's bottom plate carries its own met3 edge and the met2 buses that join the plates of a bit, and an off unit loads x with its MIM in series with all of that. The schematic now holds these as a group headed "estimated bottom-plate load", which a drawn DTC drops:

- 0.2 fF of met3 plate edge a unit, so 2^i x 0.2 fF on bot_i.
- The met2 buses at about 0.1 fF/um (fringe and area to substrate from the kit's Magic technology file, plus a share of the quiet buses beside them). We estimate them from a 32-column row at 2.5 um pitch (80 um a row), with bit 9 on 16 rows, bit 8 on 8, bit 7 on 4, bit 6 on 2 and bit 5 on one, and a trunk at the array's side over the rows of each bit.
- Bits 0 to 4 share one row, with the LSB in the middle, and each bus spans only its own units (0, 7.5, 17.5, 37.5 and 77.5 um).

| Bit | Plate edge (fF) | Buses (um) | Load on bot_i (fF) | Per unit (fF) |
|---|---|---|---|---|
| 0 | 0.2 | 0 | 0.20 | 0.20 |
| 1 | 0.4 | 7.5 | 1.15 | 0.58 |
| 2 | 0.8 | 17.5 | 2.55 | 0.64 |
| 3 | 1.6 | 37.5 | 5.35 | 0.67 |
| 4 | 3.2 | 77.5 | 10.95 | 0.68 |
| 5 | 6.4 | 80 | 14.4 | 0.45 |
| 6 | 12.8 | 160 + 42.5 | 33.05 | 0.52 |
| 7 | 25.6 | 320 + 62.5 | 63.85 | 0.50 |
| 8 | 51.2 | 640 + 72.5 | 122.45 | 0.48 |
| 9 | 102.4 | 1280 + 77.5 | 238.15 | 0.47 |

With the 10.5 um driver this load took the range at ff_n40C_1v89 from 212.4 ps to 179.2 ps, and the delay at code 0 rose to 367.5 ps. The window of 174 ps no longer fit above the pedestal, so the bench gave no INL there.

## Target

The range at ff_n40C_1v89 must be at least 15 % above the pedestal, the half period and the offsets' 3 sigma:

- The pedestal is 53 codes at that corner's LSB (cml_to_cmos: edge offset under mismatch, What the DTC must cover).
- The half period is 174 ps.
- The offsets' 3 sigma is 9.7 ps, the earliest phase against ph0 at ff_n40C_1v89 (mean plus 3 sigma, the same table), which adds the phases bench's selector paths to the converter bench. The larger typical figure of the phases bench alone (11.50 ps, feedback edges, Phase spacing under mismatch) moves the need by 2 ps and is covered too.

With an LSB of 0.230 ps this comes to 1.15 x (12.2 + 174 + 9.7) = 225.3 ps.

## Attempts

Only the driver nfet's width moves, so the layout changes one number. Figures are from the dtc bench at ff_n40C_1v89, schematic with both estimated groups, nominal sample.

| Driver nfet | Range (ps) | LSB (ps) | Needed (ps) | Above pedestal + 174 ps + offsets | INL (ps) | Bits |
|---|---|---|---|---|---|---|
| 10.5 um | 179.2 | | | window does not fit | | |
| 9 um | 208.3 | 0.205 | 223.7 | 7.1 % | 0.78 | 10 |
| 8 um | 233.7 | 0.230 | 225.3 | 19.3 % | 0.75 | 10 |
| 7.5 um | 248.9 | 0.245 | 226.2 | 26.6 % | 0.84 | 10 |

On the schematic we stopped at 8 um, because a narrower driver slows the ramp on x further at every corner, and the DTC's own noise turns into time through that slope.

## The design in place

From the dtc bench (schematic with both estimated groups). The ordered figures are the rows' own, and the random-order sweep is described in DTC: code order.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| inl_ps (row: at most 1.5) | 1.05 | 0.75 | 0.75 |
| bow_ps | 0.37 | 0.36 | 0.35 |
| range_ps (row: at least 180) | 453.2 | 754.6 | 233.7 |
| bits (row: at least 9) | 10 | 10 | 10 |
| lsb_ps | 0.447 | 0.743 | 0.230 |
| delay0_ps | 568.5 | 760.1 | 403.3 |
| pedestal_code, code_174 | 28, 417 | 16, 250 | 63, 820 |
| supply_ps_per_mv | -0.54 | -0.73 | -0.35 |
| power_mw | 0.89 | 0.94 | 0.87 |
| cpu_s, with the random-order sweep | 293 | 312 | 309 |

Over the 8 mismatch samples at tt_27C_1v80 the INL spans 0.99 to 1.16 ps (row dtc_inl_mismatch), with 10 bits in every sample and a mean of 154 CPU seconds a sample, because a mismatch sample leaves out the random-order sweep.

The bow fell from 0.95 ps to 0.37 ps at typical, because the larger LSB puts the 174 ps window on a shorter stretch of the curve. The INL at typical is now set by the carries instead. The buses of bits 1 to 4 carry 0.58 to 0.68 fF a unit against 0.45 to 0.52 fF in the full rows, and the bench reads bits 2 to 4 at 0.95 to 0.98 of the mean LSB at every corner and bit 5 at 1.03. At typical code 256 therefore sits 0.84 ps further above the line than code 255, which gives the INL of 1.05 ps at code 256. In the drawn array the bus wiring per unit of the LSB row should stay close to that of a full row (about 0.25 fF a unit), which grouping each low bit's units side by side would give.

## On the drawn layout

The estimated bottom-plate group was well short of what the drawing carries. The extraction gives each unit about 2 fF from its floating bottom plate to the quiet nets (ks, mid, pre, the supplies and the vss tracks), against the 0.2 to 0.68 fF of the estimate, and about 340 fF more on x from the column straps and the dummies' plates. An off unit therefore steps by less, and the range at ff_n40C_1v89 fell below the T3 target. The runs below are the dtc bench at ff_n40C_1v89 on the merged extraction (`signoff sim`, nominal sample), after both estimated groups left spice/dtc.spice.

| Driver nfet | Range (ps) | Needed (ps) | INL in order (ps) | Bits | INL in random order (ps) |
|---|---|---|---|---|---|
| 8 um, schematic with the estimated groups | 233.7 | 225.3 | 0.75 | 10 | 1.47 |
| 8 um, extracted | 213.3 | 224.8 | 1.52 | 10 | 1.88 |
| 7 um, extracted | 243.0 | 225.7 | 1.43 | 9 | 2.31 |
| 7 um, 60 um driver PMOS and 58 ohm damping, extracted | 243.5 | 225.8 | 1.40 | 10 | 1.24 |

The driver nfet is now 7 um (4 fingers of 1.75 um in the layout). With it the range at ff is 7.7 % above the need, which already holds T3's 15 % margin, since the need in the third column is 1.15 x (53 codes x LSB + 174 ps + 9.7 ps of offsets' 3 sigma). At tt_27C_1v80 the same netlist gives 440.7 ps, INL 0.61 ps and 10 bits, and at ss_125C_1v71 788.5 ps, INL 0.68 ps and 10 bits. The random-order sweep is the weak point of the drawn array: at ff its INL is 2.31 ps, and codes 511 and 512 land 2.3 ps further apart after a large step than in order, which the layout notes put down to coupling between neighbouring rows' bottom plates. It came instead from the package ringing into the timed edge and from x still recharging at the slow corner, and the last row is the design after the fix (DTC: code order), with 442.0 ps and an INL of 0.57 ps at tt_27C_1v80 and 791.3 ps and 0.59 ps at ss_125C_1v71.
