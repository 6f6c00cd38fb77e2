# plumb-edge

plumb-edge is a fractional-N clock synthesizer IP on SKY130 at 1.8 V for the PHY of a wide stacked-memory interface. An LC DCO runs at 2.88 to 3.00 GHz from a 100 MHz reference, and a CML divide-by-2 gives four phases at 1.44 to 1.50 GHz to the data and strobe lanes. The feedback divider moves in half DCO periods by picking one of the four phases each reference cycle, a DTC removes the rest of the fractional phase, and a bang-bang detector closes a digital loop written in SystemVerilog.

```
 ref_in ─► ref_buffer ──────────────────────────────┐ clk_ref
                                                    ▼
  ┌──── logic (rtl/, on ~clk_ref and fb) ◄─ bbpd ◄─ dtc ◄─ phase_select ◄─ mmd_tspc
  │ regs (APB), sequencer, band search,                                   ▲    ▲ four CMOS phases
  │ loop filter, fine SDM, frac accumulator,                              │    │    window_counter on ph0
  │ LMS on the DTC gain and phase offsets, lock detect                    │    │
  │   coarse, fine, sdm ─► dco (core, banks, code drivers) + coil ─► div2_cml ─► cml_to_cmos (x4)
  │                                                          └──────► cml_buffer (I, Q) ─► lanes
  └── bias (res_high_po) feeds the DCO tail (low-passed, with a bypass), CML tails and converters
```

The supplies are vdda (bias, oscillator, divider, lane buffers, bank code drivers), vddd (converters and the divider's logic), vddq (reference buffer, DTC, detector) and vddl with vssl (logic). Every bench that holds the DTC, and every loop and spur bench, feeds each pin and both grounds through a package model.

## Results

Every figure comes from the clean-clone run of d004c47 (.ci/run with an empty HOME on 8 cores), through the bench named in its row. Schematics carry estimated wire loads; the DTC is drawn, and every bench that holds it simulates its extraction. Model figures come from the edge-by-edge Python model around the RTL under Verilator, fitted at its corner by short transistor runs. Jitter is an estimate from .noise of the devices and the oscillator's impulse sensitivity function. Power is set at typical only; the other corners are given for reference. "Listed" marks a figure that misses its row and stands in signoff/pending.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run | Source |
|---|---|---|---|---|---|---|
| DCO lowest frequency over all bands | at most 2.88 GHz | 2.582 | 2.433 | 2.746 | dco bench | schematic |
| DCO highest frequency over all bands | at least 3.00 GHz | 3.303 | 3.147 | 3.470 | dco bench | schematic |
| Least overlap of adjacent coarse bands | at least 30 % | 72.9 | 66.3 | 75.9 | dco bench | schematic |
| Divide-by-2 gives four phases from 2.5, 2.94 and 3.3 GHz at -40 and 125 C and 1.71 and 1.89 V, on the bias cell | 1 | 1 | 1 | 1 | div2 bench, each corner's four points | schematic |
| Reference spur at the DCO | at most -42 dBc | -70.9 | -71.9 | -72.2 | refspur bench | schematic, DTC extracted |
| DTC INL over 174 ps, endpoint fit, on 38 codes, from 10 ps above code 0, in signoff/dtc.toml | at most 1.5 ps | 0.62 | 0.62 | 1.29 | dtc bench (DRC clean, LVS matched) | extracted |
| DTC INL over 174 ps, endpoint fit, on 38 codes, from 10 ps above code 0 | at most 1.5 ps | 0.61 | 0.60 | 1.30 | dtc bench | extracted |
| DTC INL, 8 mismatch samples at typical, on the same codes up to 576 | at most 1.5 ps | 0.56 to 0.65 |  |  | dtc bench | extracted |
| DTC full range | at least 180 ps | 442.2 | 791.7 | 243.7 | dtc bench | extracted |
| DTC bits with the right sign and weight | at least 9 | 10 | 10 | 9 | dtc bench | extracted |
| Worst fractional spur over the channel sweep, after LMS | at most -35 dBc (stretch -45) | -48.4 | -48.9 | -44.4 | model bench | model on fits, DTC extracted |
| Least share of a sweep window with the lock flag set (project row) | 1 | 1 | 1 | 1 | model bench | model on fits, DTC extracted |
| DTC gain error after LMS, worst over the LMS runs, the bring-up runs from the reset gain and the sweep | at most 3 % | 0.46 | 0.57 | 0.90 | model bench | model on fits, DTC extracted |
| Reference cycles from the reset gain to within 3 %, worst of the three LMS runs and the three bring-up runs | at most 40,000 | 19,058 | 21,379 | 5,937 | model bench | model on fits, DTC extracted |
| Integrated jitter, 10 kHz to 50 MHz | at most 2.0 ps (stretch 1.7) | 0.26 | 0.82 | 1.24 | model bench | estimate, DTC extracted |
| Lock time from the bring-up code's channel write, band search included, DTC gain held | at most 60 us | 53.12 | 53.12 | 50.56 | model bench, bring-up cases | model on fits, DTC extracted |
| Lock held while the die drifts at a held coarse code (project row) | 1 | 0 (listed) | 0 (listed) | 0 (listed) | model bench | model on fits, DTC extracted |
| Good cycles of ten, transistors started in lock | at least 10 | 10 | 10 | 10 | loop bench | schematic, DTC extracted |
| Power of the analog blocks on transistors (the IP's 50 mW less the logic's 12) | at most 38 mW (50 for the whole loop) | 28.32 | 21.73 | 35.09 | loop bench | schematic, DTC extracted |
| Power of the logic, routed layout | at most 12 mW | 41.1 (listed, vectorless) |  |  | flow bench | routed layout of the logic |
| Model against transistors on the step response, the model on the bench's block fits | at most 20 % | 14.94 | 66.32 (listed) | 17.25 | loop bench | model and schematic, DTC extracted |
| Settling time to a lock flag that holds | at most 20 us | 5.13 | 10.25 | 5.13 | settle bench | schematic and fitted model, DTC extracted |
| Failed checks of the logic bench | 0 | 0 |  |  | logic bench | RTL around the model |
| Calibration that can't succeed is flagged | 1 | 1 |  |  | logic bench | RTL around the model |
| Output bits unknown after reset | 0 | 0 |  |  | logic bench | RTL |
| Violations after detailed routing of the logic | 0 | 0 |  |  | flow bench | routed layout of the logic |
| Worst setup slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | -14.13 (listed) |  |  | flow bench | routed layout of the logic |
| Worst hold slack, the same corners and derate | at least 0 ns | 0.122 |  |  | flow bench | routed layout of the logic |
| Timing derate in the slack figures | at least 5 % | 5 |  |  | flow bench | routed layout of the logic |

How these figures were made, the jitter by source, and what stands behind each row not met yet are on the page Results in detail (doc/results.md); the datasheet (doc/datasheet.md) gathers the pins, registers and operating conditions; `signoff/pending`, which CI prints, lists every row not met and every part not built.

![DCO bands](doc/plots/dco_tuning.png) ![Ten-cycle run](doc/plots/ten_cycle.png) ![DTC layout](doc/plots/dtc_layout.png) ![Phase noise by source](doc/plots/phase_noise.png) ![Lock transient](doc/plots/lock_transient.png)

## Running it

Two commands cover normal use. The first runs the ten-cycle transistor loop at typical and prints its figures (on a fresh clone it draws and extracts the DTC first). The second builds the logic and runs every test, and CI calls it.

```
make loop
make rtl test
```

Every bench runs alone at one corner, for example `make dco CORNER=ss_125C_1v71`, and `make signoff` runs the whole sign-off. Running the benches (doc/running.md) lists every bench and make target.

## Sign-off

The project needs the `signoff` command, with ngspice, Icarus Verilog, Verilator, Yosys, Magic, Netgen, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME`, g++, KLayout's Python module and the sky130A PDK under `PDK_ROOT`. `signoff/plumb_edge.toml` holds every leaf and every row and includes the locked `signoff/plumb_edge.limits.toml`. `signoff/dtc.toml` signs off the drawn DTC alone (DRC, LVS and the INL row on its extraction, with the layout fault) and includes the locked `signoff/dtc.limits.toml`. CI (.ci/run) builds everything, runs the tests, checks the drawn DTC's implant enclosure of diff and tap (`make layout-check`: nsd.5a and psd.5a, which the sign-off's DRC decks don't check), then runs both configurations whole, and prints the pending list and the CPU of every run. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a leaf, and `plumb_edge.spice`, which wires them |
| layout/ | the script that draws the DTC |
| benches/ | ngspice decks of the block benches, and the package model |
| rtl/ | synthesisable SystemVerilog of the loop logic, with `pll_digital` as the top for lint and synthesis |
| tb/ | Icarus testbenches, the d_cosim wrappers, the behavioural DCO model of the settling run, the cocotb logic cases and the bring-up code's shim and test |
| model/ | the edge-by-edge loop model, its block fits (model/fits), the jitter estimate and the spur and step-error extractors |
| scripts/ | the loop, settling, model, spur, logic and flow benches, the bring-up cases and the measurements they use |
| sw/ | the bring-up code in C, built with g++ into a library |
| flow/ | the OpenROAD flow's configuration, constraints and hooks for the logic |
| tests/ | pytest cases of the measurements |
| doc/ | design notes, the design review and the notes on design failures |

Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb), and `make loop`, `make test` and every bench target install them first. The model and the logic cases build the RTL with Verilator and run it through cocotb.
