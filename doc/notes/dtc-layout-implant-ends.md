# DTC layout: implants flush with the ends of the rows

## What was seen

The kit's rules nsd.5a and psd.5a ask nsdm and psdm to reach 0.125 um past every diff and tap they cover. On the DTC as drawn at 385d3f2, 91 edges broke each rule, while `signoff run signoff/dtc.toml --only drc` passed it with no violation.

## Cause

The implant strips of a row stopped at the same x as the row's taps, and in the gate rows also at the same x as the last device's diffusion:

| Where | nsd.5a | psd.5a |
|---|---|---|
| ends of the 34 rows of the array (x = 0 and 85 um), n-tap and p-tap | 68 | 68 |
| ends of the six ks buffer rows and of rows A and B, taps and last diffusions | 23 | 23 |

Neither of the sign-off's DRC decks looks at this. The kit's KLayout deck checks nsdm and psdm for width, spacing and overlap over diff, not for how far they reach past diff and tap, and Magic turns implant and diffusion into one device layer when it reads the GDS.

## Fix

Every row carries its four implant strips 0.13 um past both of its ends (IMPLANT_END in layout/dtc.py): the array once for each row of units, the gate rows in their finish step. The nwell already reached 0.2 um past the ends, so each strip stays inside its well or out of it as before. No device, tap or wire moved.

`make layout-check` (scripts/implant_enclosure.py) measures both rules on the flattened top cell and fails on any short edge, and .ci/run calls it after drawing the layout. It does not apply the rules' exemption for butted taps, which the DTC does not use. Its test draws the DTC from a copy of layout/dtc.py with the strips flush again (a planted patch in tests/cases) and must find both rules broken at the array's row ends.

## Results

Before is the layout of 385d3f2 (the implant check on it, and the clean-clone run of 1b4fd43, whose layout script is the same), after the layout as now drawn:

| Check | Before | After |
|---|---|---|
| `make layout-check`, nsd.5a and psd.5a | 91 and 91 edges | 0 and 0 |
| `signoff run signoff/dtc.toml --only drc` (kit's KLayout deck and Magic's full rules) | passed | no violation, 11 s |
| `signoff run signoff/dtc.toml --only lvs` | passed | 118 devices and 15 ports match, 10 s |
| size | 131.8 by 318.8 um, 42,018 um2 | the same |

Magic's flat extraction (`make extracted`) and the merged netlist that the benches simulate came out byte for byte the same as those of 385d3f2, because the implants add no device and no wire. The dtc bench and every bench that holds the extracted DTC therefore run on the same netlist as before.

The clean-clone run of .ci/run on bc20fbb drew the layout, found 0 and 0 edges in `make layout-check`, and extracted the same merged netlist byte for byte. signoff/dtc.toml gave SIGNOFF PASS (DRC, LVS, the layout fault caught) with an INL of 0.62, 0.62 and 1.29 ps at tt, ss and ff on the extraction, and every figure of signoff/plumb_edge.toml came out as in the clean-clone run of d004c47.
