# DTC: extracted netlist

Once the DTC is drawn, every bench that holds it simulates its extracted netlist instead of spice/dtc.spice. `make extracted` builds the GDS, has `signoff extract` run Magic on it (capacitance only, flat, matched against the schematic) and passes the result through scripts/merge_extracted.py, which writes build/extracted/dtc_merged.spice. The dtc [[cell]] of signoff/plumb_edge.toml names that file as its `extracted`, so signoff checks that it still matches the schematic and holds at least half of Magic's wiring capacitance, and then hands it to the dtc, settle, loop, model and refspur benches. Magic's extraction of the whole DTC takes about 10 CPU seconds.

## Merging the units

Magic writes every unit as its own four devices, so the flat netlist holds 4,615 devices (1,023 unit MIMs, 133 dummy MIMs with both plates on x, the pulse capacitor, 3,456 transistors and the two resistors), where the schematic has one m-multiplied device per bit. ngspice's time per step grows with the device count, and the dtc bench on the flat netlist had not finished after an hour (see Results).

With capacitance only, two devices with the same model, the same sizes and junction areas and the same nets are exactly parallel. The script therefore replaces each such group with one device that carries `mult` and `m` equal to the count, and sums the wiring capacitors between each pair of nets. We pass `mult` along with `m` for the same reason the schematic does, so a mismatch sample gives the group the spread of that many independent units. A MOS matches its twin with drain and source exchanged, because Magic names them either way round, and its junction areas move with them. Anything that differs in one size or one terminal stays apart, for example the edge fingers of the ks buffers, whose drain areas differ from the inner fingers'. The subcircuit line, the port order and every net are kept, and the script fails on a line it can't read.

On the current layout this leaves 144 devices and 586 capacitors (Magic already writes one capacitor per pair of nets). Every unit device of a bit becomes one line, for example:

```
X23 bot8 ks8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=256 m=256
```

`make extracted` calls `signoff extract` with `-D dtc_extracted=`, which empties the cell's `extracted` for that call, so signoff extracts with Magic rather than reading the merged file that is about to be remade. The same setting runs Magic's flat netlist in any `signoff sim` of signoff/plumb_edge.toml, which is how the flat row below was made. That run never finished, so the flat and merged netlists have not been compared on the bench's figures, only by construction.

## Results

All rows are the dtc bench at tt_27C_1v80, nominal sample, one thread, from `signoff sim`. The schematic row is the committed schematic with its estimated wire loads and the 10.5 um driver, so only its CPU time compares directly with the drawn DTC, which has the 8 um driver. The extracted rows used a copy of the schematic with the estimated groups removed and xdrvn at 8 um, as LVS needs.

| Netlist | Layout | Devices | ngspice CPU (s) | INL (ps) | Range (ps) | Delay at code 0 (ps) |
|---|---|---|---|---|---|---|
| schematic | | 118 | 163.9 | 0.99 | 398.8 | 460.7 |
| Magic's flat extraction | first drawing | 4,615 | over 3,600, stopped at a 60-minute limit | | | |
| merged extraction | first drawing | 144 | 234.3 | 3.53 | 346.3 | 938.8 |
| merged extraction | current drawing | 144 | 220.7 | 0.67 | 384.9 | 889.1 |

The first drawing is the one before the bottom-plate changes described in DTC layout: bottom-plate coupling, and the current one is that note's fourth attempt. The rows on the current drawing ran in an analog configuration, where the kit's buffers that drive the code are extracted too, and the others in the models configuration, where they are the kit's SPICE. The delay at code 0 nearly doubles against the schematic because x carries about 640 fF of wiring in the extraction (the column straps and the dummies' plates), against the 20 fF estimate.

## Layout fault

tests/faults/dtc_layout_unit.patch joins bit 8's rows with an extra met4 trunk in the gap between the two middle x column straps. It stays LVS-clean, so `make layout extracted` rebuilds it, and it adds 30.7 fF from x to bot8 in the extraction. In the dtc bench at tt_27C_1v80 on the current drawing, bit 8's step grows from 97.8 to 103.6 ps and the INL from 0.67 to 3.16 ps, against the row's 1.5 ps.
