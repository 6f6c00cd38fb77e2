# DTC: extracted netlist

The drawn DTC is simulated from its extracted netlist in its own configuration, signoff/dtc.toml. `make extracted` builds the GDS, has `signoff extract` run Magic on it (capacitance only, flat, matched against the schematic) and passes the result through scripts/merge_extracted.py, which writes build/extracted/dtc_merged.spice. signoff/dtc.toml names that file as its `extracted`, so signoff checks that it still matches the schematic and holds at least half of Magic's wiring capacitance, and then hands it to the dtc bench. The same file in a [[cell]] entry of signoff/plumb_edge.toml would hand it to the settle, loop, model and refspur benches too; the runs that tried it are in the last section. Magic's extraction of the whole DTC takes about 10 CPU seconds.

## Merging the units

Magic writes every unit as its own four devices, so the flat netlist holds 4,615 devices (1,023 unit MIMs, 133 dummy MIMs with both plates on x, the pulse capacitor, 3,456 transistors and the two resistors), where the schematic has one m-multiplied device per bit. ngspice's time per step grows with the device count, and the dtc bench on the flat netlist had not finished after an hour (see Results).

With capacitance only, two devices with the same model, the same sizes and junction areas and the same nets are exactly parallel. The script therefore replaces each such group with one device that carries `mult` and `m` equal to the count, and sums the wiring capacitors between each pair of nets. We pass `mult` along with `m` for the same reason the schematic does, so a mismatch sample gives the group the spread of that many independent units. A MOS matches its twin with drain and source exchanged, because Magic names them either way round, and its junction areas move with them. Anything that differs in one size or one terminal stays apart, for example the edge fingers of the ks buffers, whose drain areas differ from the inner fingers'. The subcircuit line, the port order and every net are kept, and the script fails on a line it can't read.

On the current layout this leaves 144 devices and 586 capacitors (Magic already writes one capacitor per pair of nets). Every unit device of a bit becomes one line, for example:

```
X23 bot8 ks8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=256 m=256
```

`make extracted` calls `signoff extract` with `-D dtc_extracted=`, which empties the cell's `extracted` for that call, so signoff extracts with Magic rather than reading the merged file that is about to be remade. The same setting runs Magic's flat netlist in any `signoff sim` of the configuration, which is how the flat row below was made (in a trial models configuration). That run never finished, so the flat and merged netlists have not been compared on the bench's figures, only by construction.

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

tests/faults/dtc_layout_unit.patch joins bit 8's rows with an extra met4 trunk in the gap between the two middle x column straps. It stays LVS-clean, so `make layout extracted` rebuilds it, and it adds 30.7 fF from x to bot8 in the extraction. In the dtc bench at tt_27C_1v80 on the current drawing, bit 8's step grows from 97.8 to 103.6 ps and the INL from 0.67 to 3.16 ps, against the row's 1.5 ps. With the 60 um driver PMOS and the 58 ohm damping, the whole sign-off run of signoff/dtc.toml gives an INL of 3.64 ps at tt_27C_1v80 and 4.59 ps at ff_n40C_1v89 with the fault, against 0.57 and 1.40 ps without it, and 0.67 ps at ss_125C_1v71, where the fault does not show.

## In the loop benches

Every bench of signoff/plumb_edge.toml that holds the DTC (dtc, settle, loop, model and refspur) now simulates the merged extraction, through a [[cell]] entry for the DTC. The first try, with the driver nfet at 7 um and the old package, gave the following in single-corner `signoff sim` runs (extracted DTC, schematic elsewhere, model figures on those fits, jitter an estimate).

| Bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| loop: good cycles, step error, power | 10, 10.02 %, 28.32 mW (30.6 CPU min) | | did not find its operating point in 60 minutes |
| model: jitter, frac_spur | 0.86 ps, -50.4 dBc | 1.25 ps, -53.7 dBc | 2.60 ps, -41.5 dBc |
| model: detector's metastable window | | | 2.35 ps |
| refspur | -69.9 dBc | -71.7 dBc | -70.9 dBc |
| settle: lock, residual, CPU | 7.69 us, 1.21 ps, 54.9 CPU min | stopped at 6.0 us, "timestep too small" on vss, after 35 CPU min | 5.13 us, 0.87 ps, 38.4 CPU min |

Four changes took it into every bench.

- The model's detector fit placed all cycles of a run with one skew while the reference buffer's delay drifted by 0.8 ps a cycle, so its bracket never narrowed below about 2 ps, and the loop model took that for a metastable window. The fit now places each cycle against its own skew and zooms to 0.2 ps (Model: the detector's window).
- The package's ground gained the die's path to the paddle, which damps the ring that held the settling run's step down (Package: the die's substrate to the paddle).
- The DTC's local decap damping went to 58 ohm and its driver pfet to 60 um with a gate stage of twice the size, which took out the history error in random code order (DTC: code order).
- The ten-cycle deck gained a 1 Tohm shunt on every node, without which ngspice found no operating point at ff_n40C_1v89 (Ten-cycle run: no operating point at the fast corner).

The clean-clone sign-off run then gave the following (extracted DTC, schematic elsewhere, model on those fits, jitter an estimate). Single-corner `signoff sim` runs of the loop and model benches made before it gave the same figures.

| Bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| loop: good cycles, step error, power, CPU | 10, 13.97 %, 28.35 mW, 20.3 min | 10, 42.51 %, 23.60 mW, 19.7 min | 10, 12.64 %, 31.73 mW, 20.6 min |
| model: jitter, frac_spur, CPU | 0.69 ps, -54.2 dBc, 10.3 min | 1.22 ps, -48.2 dBc, 10.5 min | 1.52 ps, -41.9 dBc, 10.7 min |
| refspur | -70.9 dBc | -72.0 dBc | -72.3 dBc |
| settle: lock, residual, CPU | 7.69 us, 1.28 ps, 25.4 min | 10.25 us, 1.09 ps, 29.3 min | 5.13 us, 1.00 ps, 19.0 min |

The step error at ss_125C_1v71 misses its row. The transistors' errors leave the model's smooth descent by up to 11.4 ps in a pattern that repeats with the residue's period of three cycles, and the cause is not found (listed as model_agreement).

The first model bench run on the extraction at tt_27C_1v80 stopped in its timing-noise fit ("an edge never crossed its switching level"). That fit ran its edge transient for 1.6 ns, and the extracted DTC's delay at code 517 is about 1.2 ns at typical and 2 ns at ss_125C_1v71, so the detector's input never crossed within the run. The transient now runs for 3.2 ns.
