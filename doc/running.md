# Running the benches

The DTC is the first block drawn. `make layout` runs layout/dtc.py, which draws it with the klayout module of `PYTHON_EXE` and writes build/layout/dtc.gds (top cell `dtc`), and `signoff run signoff/dtc.toml --only drc` (or `lvs`) checks it against spice/dtc.spice. The script draws the transistors, the MIM capacitors and both poly resistors itself, because the kit's KLayout PCells import gdsfactory, which that Python does not have. `make layout-check` measures the implant's reach past every diff and tap (the kit's nsd.5a and psd.5a, 0.125 um), which the sign-off's DRC decks don't check. The layout and its notes are in doc/notes/dtc-layout.md.

`make extracted` extracts the drawn DTC with Magic through `signoff extract` (capacitance only) and merges its units back into one m-multiplied device for each bit and group of fingers (scripts/merge_extracted.py). Both configurations simulate that netlist, build/extracted/dtc_merged.spice, in every bench that holds the DTC: the dtc bench of signoff/dtc.toml, and the dtc, settle, loop, model and refspur benches of signoff/plumb_edge.toml. Magic's flat netlist holds the same circuit with about 4,600 devices and runs with `-D dtc_extracted=` on any `signoff sim` (see DTC: extracted netlist). `make layout-plot` redraws doc/plots/dtc_layout.png from the GDS.

Each bench can be run alone at one corner, for example `make dco CORNER=ss_125C_1v71`. The benches are `dco`, `dtc`, `dtc_fb`, `dco_start`, `decap`, `settle`, `loop`, `model`, `model_review`, `refspur`, `refspur_standin`, `div2`, `phases`, `converter`, `window_counter`, `bbpd`, `bias`, `refbuf`, `logic` and `flow`. The logic bench has no corner and runs the reset test and the closed-loop cases of the digital top under Icarus and Verilator. The model bench fits the blocks at its corner, runs the edge-by-edge model around the RTL and then the C bring-up code in sw/ (doc/bringup.md) through a ctypes shim on the same fits. The model_review bench runs the same model with the design review's cases that no row needs (R4, R5, the noisy sweep and the jitter on the worst-spur channel) in place of the bring-up, and `make model-review` runs it at the three corners one after another. The flow bench (`make flow`) runs the logic through the stock OpenROAD flow for sky130hd, in about 23 minutes on 4 threads and 37 on 2 (doc/flow.md); FLOW_THREADS sets the threads, 4 unless given. `make sw` builds the bring-up code as build/sw/libbringup.so. `make settle-gain0` and `make settle-gainhalf` run the settling bench at typical with the DTC gain forced to zero and to half, and fail when either ends in a lock that holds. `make coil-tolerance` runs the dco bench with the coil 3 % either side at every corner. `make crossings` runs each block's shortest bench once at four crossings of the supply, temperature and passive ranges that the sign-off corners leave out, two simulators at a time, and writes the results to doc/crossings.md. `make phases-mismatch` runs a short phases run over 8 mismatch seeds and the converter bench over 30 at typical, and writes doc/phases-mismatch.md. `make signoff` runs the whole sign-off, which takes tens of minutes.

CI (.ci/run) runs both configurations whole, with no more processes than cores: every bench runs in one process, the flow on a quarter of the cores from 8 up and on one thread below, and the DTC's configuration beside the main one from 8 cores up and after it below. It prints every run's CPU and each group against the plan's budget (CI time against its budget).
