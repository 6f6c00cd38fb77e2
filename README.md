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

The supplies follow the plan: vdda for the bias, oscillator, divider, lane buffers and the bank code drivers, vddd for the converters and the divider's logic, vddq for the reference buffer, DTC and detector, and vddl with vssl for the logic. Every bench that holds the DTC, and every loop and spur bench, feeds each pin and both grounds through a package model of 1 nH and 0.2 ohm, and the grounds also reach the board through the die's substrate and the exposed paddle (15 ohm and 3 pF, with 0.3 pF of pad), which damps the ring that the bond wire alone left on the die's ground (doc/notes/package-substrate.md).

## Results

The figures below come from the first clean-clone run of .ci/run on the present circuits, benches and model, through the benches named, except where a row or sentence says otherwise. That run was stopped once its settling run at ss_125C_1v71 could no longer finish inside its 60 minutes (ci_cpu), so the settling figures at ss and ff and the INL of signoff/dtc.toml come from the next clean-clone run, which shares the cores out and gave the same figures wherever both had finished. The model bench's, the loop bench's and the main configuration's dtc bench's rows come from a clean-clone run of .ci/run at the commit that put the model's DTC fit into the dtc bench and read the DTC's timing noise stage by stage (543b4f8); the loop bench's figures are the same as in the run before it, which first ran the ten-cycle model on the loop bench's own fits. The lock time and the flow's rows come from the clean-clone run of .ci/run at the commit that brought the flow, the bring-up code and the datasheet (b5336f1), which gave every other row the same figure as the runs named above. The schematics carry estimated wire loads. The DTC is drawn, and every bench of both configurations that holds it simulates its extraction (Magic, capacitance only, its parallel units merged), so every figure of a bench that holds the DTC is marked as on the extracted DTC; every other block is a schematic. Model figures come from the edge-by-edge Python model around the RTL under Verilator, with every parameter fitted by short transistor runs that the model bench makes at its own corner. Jitter is an estimate from .noise of the devices and the oscillator's impulse sensitivity function, never a figure of a noiseless run. Power is set by the specification at typical only, and the figures at the other corners are given for reference. It is that of the vdda, vddd, vddq and vddl pins over the ten live cycles, with the kit inverters that stand in for the logic's drivers and the 200 fF lane loads, but not the logic itself. For the logic the OpenROAD flow reads 41.5 mW at typical on its routed layout, a vectorless upper estimate with OpenSTA's default activity, which would take the total to about 70 mW against the 50 mW row and the logic to twenty times the plan's 2 mW (logic_power, doc/notes/flow-logic-power.md).

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run | Source |
|---|---|---|---|---|---|---|
| DCO lowest frequency over all bands | at most 2.88 GHz | 2.582 | 2.433 | 2.746 | dco bench | schematic |
| DCO highest frequency over all bands | at least 3.00 GHz | 3.303 | 3.147 | 3.470 | dco bench | schematic |
| Least overlap of adjacent coarse bands | at least 30 % | 72.9 | 66.3 | 75.9 | dco bench | schematic |
| Divide-by-2 gives four phases from 2.5, 2.94 and 3.3 GHz at -40 and 125 C and 1.71 and 1.89 V | 1 | 1 | 1 | 0 (listed) | div2 bench | schematic |
| Reference spur at the DCO | at most -42 dBc | -70.9 | -72.0 | -72.3 | refspur bench with the DCO running (doc/notes/refspur.md) | schematic, DTC extracted |
| DTC INL over 174 ps, endpoint fit, in signoff/dtc.toml | at most 1.5 ps | 0.62 | 0.62 | 1.29 | dtc bench (DRC clean, LVS matched) | extracted |
| DTC INL over 174 ps, endpoint fit | at most 1.5 ps | 0.61 | 0.60 | 1.30 | dtc bench | extracted |
| DTC INL, 8 mismatch samples at typical | at most 1.5 ps | 0.56 to 0.65 | | | dtc bench | extracted |
| DTC full range | at least 180 ps | 442.2 | 791.7 | 243.7 | dtc bench | extracted |
| DTC bits with the right sign and weight | at least 9 | 10 | 10 | 9 | dtc bench | extracted |
| Worst fractional spur over the channel sweep, after LMS | at most -35 dBc (stretch -45) | -48.2 | -47.9 | -44.1 | model bench | model on fits, DTC extracted |
| Least share of a sweep window with the lock flag set (project row) | 1 | 1 | 1 | 1 | model bench | model on fits, DTC extracted |
| DTC gain error after LMS, worst over the LMS runs and the sweep | at most 3 % | 0.54 | 0.52 | 0.86 | model bench | model on fits, DTC extracted |
| Reference cycles from the reset gain to within 3 %, worst of three channels | at most 40,000 | 20,269 | 21,628 | 798 | model bench | model on fits, DTC extracted |
| Integrated jitter, 10 kHz to 50 MHz | at most 2.0 ps (stretch 1.7) | 0.27 | 0.84 | 1.36 | model bench | estimate, DTC extracted |
| Lock held while the die drifts at a held coarse code (project row) | 1 | 0 | 0 | 0 | model bench | model on fits, DTC extracted |
| Good cycles of ten, transistors started in lock | at least 10 | 10 | 10 | 10 | loop bench | schematic, DTC extracted |
| Power of the whole loop on transistors | at most 50 mW | 28.35 | 23.60 | 31.73 | loop bench | schematic, DTC extracted |
| Model against transistors on the step response, the model on the bench's block fits | at most 20 % | 15.06 | 61.27 (listed) | 15.90 | loop bench | model and schematic, DTC extracted |
| Settling time to a lock flag that holds | at most 20 us | 7.69 | 10.25 | 5.13 | settle bench | schematic and fitted model, DTC extracted |
| Failed checks of the logic bench | 0 | 0 | | | logic bench | RTL around the model |
| Calibration that can't succeed is flagged | 1 | 1 | | | logic bench | RTL around the model |
| Output bits unknown after reset | 0 | 0 | | | logic bench | RTL |
| Lock time from the bring-up code's channel write, band search included, DTC gain held | at most 60 us | 53.12 | 53.12 | 53.12 | bringup bench (doc/bringup.md) | model on fits, DTC extracted |
| Violations after detailed routing of the logic | 0 | 0 | | | flow bench (doc/flow.md) | routed layout of the logic |
| Worst setup slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | -13.66 (listed) | | | flow bench | routed layout of the logic |
| Worst hold slack, the same corners and derate | at least 0 ns | 0.123 | | | flow bench | routed layout of the logic |
| Timing derate in the slack figures | at least 5 % | 5 | | | flow bench | routed layout of the logic |

The jitter estimate breaks down by source as follows (model bench, clean-clone run, extracted DTC, estimate, in ps). The output's excess phase is read at the ideal reference instants, so reference noise passes in band and is rejected out of band, as at the output, and each source's part is the total less the run without that source, in power, every run 2^17 cycles with the same seeds for the sources left in (doc/notes/model.md, Jitter). The parts don't add up exactly, because the bang-bang detector's gain depends on the total noise, and a part under the two runs' own scatter (0.06, 0.14 and 0.31 ps at tt, ss and ff, from runs differing in a seed) reads as noise, or as 0 where the run without it read higher (jitter_parts). At ss_125C_1v71 the DTC's own figure now comes from a fit that reads each stage at its own node and matches seeded transients (0.44 against 0.41 ps an edge), but the detector's still rests on a held point that the transients do not bear out (3.49 against about 0.4 ps), so the DTC and detector part there stays high (jitter_detector_ss, doc/notes/dtc-detector-noise-slow-corner.md). The same change took the DTC's figure at typical from 1.20 to 0.24 ps an edge, and the estimate there from 0.50 to 0.27 ps. The model's detector fit resolves the detector's metastable window to 0.2 ps (doc/notes/model-detector-window.md).

| Source | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| DCO core | 0.03 | 0.19 | 0.70 |
| tail and bias | 0.13 | 0.21 | 1.33 |
| reference source and buffer | 0.15 | 0.22 | 0.32 |
| DTC and detector | 0.12 | 0.79 | 0.34 |
| root-sum-square of the parts | 0.23 | 0.87 | 1.57 |
| total | 0.27 | 0.84 | 1.36 |
| noiseless run (limit cycle, DTC, modulator), not a part | 0.16 | 0.21 | 0.13 |
| total on the sweep's worst-spur channel | 0.43 (57 + 2^-7) | 0.86 (60 - 2^-12) | 1.41 (58.5 + 2^-12) |

The settling run reaches lock in 7.69 us at typical, with 1.28 ps rms at the detector over the last 256 cycles, in 10.25 us at ss_125C_1v71 with 1.09 ps and in 5.13 us at ff_n40C_1v89 with 1.00 ps, all on the extracted DTC. Before the DTC's driver pfet and gate stage grew, the same run on the extraction locked at typical one window earlier, at 5.13 us (doc/notes/package-substrate.md). The divider fit inside the run can try three largest steps in turn, because the old package's ground stopped the integration at some of them; with the paddle ground every run so far used the first (doc/notes/settle-divider-fit-step.md). The runs with the DTC gain forced to half and to zero at typical never set the flag (doc/notes/settle-forced-gain.md). The logic bench locks 42.4 to 47.5 us after a channel write with the gain held (model, typical parameters), which the bring-up row will take from the C code in the fourth release.

The ten-cycle run starts on 2N = 58.7 with the codes preset, five warm-up cycles with the loop filter frozen and a 30 ps phase error at the detector, and then runs ten reference cycles in the high gear. Every block is transistors, and the logic runs in Icarus through d_cosim. The model is then started the same way, from the deck's codes, start error and DCO frequency, on the DCO, DTC, detector and phase fits that the bench makes as the model bench makes them, and step_error_pct is the largest gap between the two accumulated responses over the transistors' total change. The settling run keeps the DTC, the detector, the reference buffer and the logic (LMS on) as they are, and replaces the DCO and the dividers with an event-driven model fitted to transistor simulations that the run makes at its own corner. The logic bench runs the product's digital top, registers and sequencer included, around the model with typical parameters, under Icarus and Verilator.

Rows that are not met or not built yet, and every known shortfall, are listed in `signoff/pending`, which CI prints. The largest are these. The model's spur sweep holds 2N within 2^-7 and 2^-12 of every integer and half from 57 to 60, on each side that the register block accepts, with 57.6 and 58.6667 besides, as one chain from the converged gain, and its tone search starts six bins up (doc/notes/model.md). Once the search read the pointer's slow patterns, ss_125C_1v71 read -34.5 dBc on 60 - 2^-7 at e f_ref / 8, because the phase offsets overshot every handover of the pointer there and swung from one turn of it to the next. Their step is now a quarter of what it was, and the sweep reads -48.2, -47.9 and -44.1 dBc at tt, ss and ff (doc/notes/lms-offset-handover-overshoot.md). The same sweep showed the lock flag dropping near the halves while the gain was right, from the DTC's INL between the two residues that such a channel takes in turn, so the flag now needs the correlation to set but is cleared only by a lost balance or the fine word at an end, and corr_ok reports the correlation in STATUS (doc/notes/lock-detect-near-half.md). With the fitted noise sequences in, the sweep's short-window channels read -46.6, -39.1 and -30.0 dBc at tt, ss and ff (frac_spur_noisy_dbc, estimate, no row), where the largest bin is partly the noise's own peak (frac_spur_noisy). The fine bank can't hold the die's drift at a held coarse code: the model bench measures +22.2 and -15.4 MHz at typical as the die goes to -40 and 125 C, against a fine range of 42.8 MHz, and the model loses lock both ways (fine_drift, doc/notes/dco-fine-drift.md), so the logic needs band tracking. The ten-cycle run has ten good cycles at every corner on the extracted DTC, and its model now runs on the block fits that the loop bench makes as the model bench makes them, with only the start state and the deck's DCO period from the deck. It agrees within 15.06 and 15.90 % at tt and ff but misses at ss_125C_1v71 with 61.27 % (42.51 % with the DTC as a line and the deck's divider timing), because there the deck's DTC delay depends on the pointer that launched the feedback edge, by up to 10.2 ps, and the phase fit's pointer spacings, from a divide-by-2 driven by two sines, differ from the deck's by up to 5.6 ps. With both taken from the deck the model follows the transistors within 3.55 % (model_agreement, doc/notes/loop-model-on-fits.md). The model's DTC curve is measured over the codes the loop uses, and the main configuration's dtc bench runs the same fit beside its deck and fails when the curve lies more than 0.2 ps off the bench's random-order sweep at any code in use, once their constant offset is out: it reads 0.068, 0.091 and 0.138 ps at tt, ss and ff (dtc bench, clean-clone run, extracted DTC, doc/notes/model-fits.md). Every code it compares is also one that the fit measures, so it checks the fit's deck against the bench's, not the lines that join the fit's codes, which rest on two dense runs (dtc_fit_between). The drawn DTC (doc/plots/dtc_layout.png, doc/notes/dtc-layout.md) is 131.8 by 318.8 um, has no DRC errors in the kit's KLayout deck or Magic's rules and matches its schematic, and on its extraction gives a range of 442.2, 791.7 and 243.6 ps and 10 bits at tt, ss and ff (dtc bench in signoff/dtc.toml). The main configuration's dtc bench counted 8 bits at ff until its charge tolerance was tightened, because its own integration error was a fifth of an LSB there. It now counts 9, with bit 0 25.6 % heavy against the 25 % allowed, a step that depends on the LSB row's ks tracks (dtc_lsb_ks_tracks, doc/notes/dtc-code-zero-step.md). Its wiring costs range: at ff_n40C_1v89 the extraction gives 243 ps where the bare schematic gives 315 ps, because each off unit's floating bottom plate carries about 2 fF to the quiet nets. In a fixed-seed random code order its INL is 0.62, 0.58 and 1.27 ps, and no code lands more than 0.18 ps from its place in the ordered sweep, since the DTC's decap damping and driver were changed (doc/notes/dtc-code-order.md). The layout fault (bit 8's rows joined by an extra trunk between the x straps) raises the INL past its row and is caught. The converters' mismatch (1.80 ps sigma at typical, 4.98 at ss) is covered by a pedestal of 53 DTC codes, which the logic now resets to, and the drawn DTC's range at ff_n40C_1v89 (243 ps on its extraction) holds the pedestal, the 174 ps window and the offsets' 3 sigma with 15 % to spare. Every bench that holds the DTC now simulates its extraction, after four mends that the first runs on it called for (doc/notes/dtc-extracted.md). At the crossings (doc/crossings.md) the divide-by-2 stops at ff, 125 C and 1.71 V, and the modulus counter, which miscounted at ss, -40 C and 1.71 V, has been mended (doc/notes/mmd-cold.md). The logic goes through the stock OpenROAD flow for sky130hd by one script, at the kit's slow and fast Liberty corners with a 5 % derate and fb timed at its shortest count and its real high time. It routes with no violation and meets hold, but misses setup by 13.66 ns at the slow corner and 1.72 ns at the fast, because the reference-domain arithmetic, the DTC code and the words between fb and the reference take longer than their periods even in the synthesised netlist, so the logic must be pipelined further (flow_setup, doc/flow.md). The bring-up code in C locks the loop within 53.12 us of its channel write at every corner, band search included and G held, on ordinary channels, on channels midway between band centres and with the first feedback edge stepped over the reference period (bringup bench, model on its block fits). The same bench showed that the lock flag sets with the DCO held 100 MHz above its highest band, because nothing checks the frequency once the searches end (false_lock_off_channel, doc/notes/bringup-false-lock.md). The whole run still takes more CPU than the 200 minutes that a 2-core machine needs (U4 in the design review). The clean-clone run of b5336f1 took 413.9 CPU minutes and 61.6 minutes on 8 cores: the flow 86.3, the settling runs 67.7, the ten-cycle runs 60.8, the tail filter fault's three model runs 47.9, the model bench 41.7, the main configuration's eleven dtc runs 29.6 and the bring-up bench 24.6 CPU minutes. The main configuration now starts half as many runs again as there are cores, so that the settling run at ss_125C_1v71, which the locked rows' order puts near the end of the queue, starts early, and both configurations double their time-outs, after the landing check of 0cf925e failed when the drawn DTC's run at ss_125C_1v71 passed its 15 minutes on a busier machine (doc/notes/ci-dtc-time-out.md). The same runs take up to about 1.5 times their CPU alone when the cores are shared this way (the settling run at ss_125C_1v71 took 19.7 CPU minutes alone and 27.2 in the run), so the run lands within 120 minutes on 8 cores but not on 2 (ci_cpu). The package's paddle ground took it down from 407.2 CPU minutes, because the die's ground no longer rings at tens of GHz after every edge.

![DCO bands](doc/plots/dco_tuning.png) ![Ten-cycle run](doc/plots/ten_cycle.png) ![DTC layout](doc/plots/dtc_layout.png) ![Phase noise by source](doc/plots/phase_noise.png) ![Lock transient](doc/plots/lock_transient.png)

The datasheet (doc/datasheet.md) gathers the IP's pins, registers, operating conditions, every row with its run, and these plots.

## Running it

Two commands cover normal use. The first runs the ten-cycle transistor loop at the typical corner and prints its figures, and on a fresh clone it draws and extracts the DTC first, as every bench target that holds the DTC does. The second builds the logic and runs every test, and it is the command that CI calls.

```
make loop
make rtl test
```

The DTC is the first block drawn. `make layout` runs layout/dtc.py, which draws it with the klayout module of `PYTHON_EXE` and writes build/layout/dtc.gds (top cell `dtc`), and `signoff run signoff/dtc.toml --only drc` (or `lvs`) checks it against spice/dtc.spice. The script draws the transistors, the MIM capacitors and both poly resistors itself, because the kit's KLayout PCells import gdsfactory, which that Python does not have. The layout and its notes are in doc/notes/dtc-layout.md.

`make extracted` extracts the drawn DTC with Magic through `signoff extract` (capacitance only) and merges its units back into one m-multiplied device for each bit and group of fingers (scripts/merge_extracted.py). Both configurations simulate that netlist, build/extracted/dtc_merged.spice, in every bench that holds the DTC: the dtc bench of signoff/dtc.toml, and the dtc, settle, loop, model and refspur benches of signoff/plumb_edge.toml. Magic's flat netlist holds the same circuit with about 4,600 devices and runs with `-D dtc_extracted=` on any `signoff sim` (see DTC: extracted netlist). `make layout-plot` redraws doc/plots/dtc_layout.png from the GDS.

Each bench can be run alone at one corner, for example `make dco CORNER=ss_125C_1v71`. The benches are `dco`, `dtc`, `dtc_fb`, `dco_start`, `decap`, `settle`, `loop`, `model`, `bringup`, `refspur`, `refspur_standin`, `div2`, `phases`, `converter`, `window_counter`, `bbpd`, `bias`, `refbuf`, `logic` and `flow`. The logic bench has no corner and runs the reset test and the closed-loop cases of the digital top under Icarus and Verilator. The bringup bench fits the blocks at its corner and runs the C bring-up code in sw/ (doc/bringup.md) through a ctypes shim on the RTL around the model. The flow bench (`make flow`) runs the logic through the stock OpenROAD flow for sky130hd in about 20 minutes (doc/flow.md). `make sw` builds the bring-up code as build/sw/libbringup.so. `make settle-gain0` and `make settle-gainhalf` run the settling bench at typical with the DTC gain forced to zero and to half, and fail when either ends in a lock that holds. `make coil-tolerance` runs the dco bench with the coil 3 % either side at every corner. `make crossings` runs each block's shortest bench once at four crossings of the supply, temperature and passive ranges that the sign-off corners leave out, two simulators at a time, and writes the results to doc/crossings.md. `make phases-mismatch` runs a short phases run over 8 mismatch seeds and the converter bench over 30 at typical, and writes doc/phases-mismatch.md. `make signoff` runs the whole sign-off, which takes tens of minutes.

## Sign-off

The project needs the `signoff` command installed on the machine, together with ngspice, Icarus Verilog, Verilator, Yosys, Magic, Netgen, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, g++ and KLayout's Python module, and the sky130A PDK under `PDK_ROOT`. It has two configurations. `signoff/plumb_edge.toml` holds every leaf and every row of the specification and includes the locked limits `signoff/plumb_edge.limits.toml`. `signoff/dtc.toml` signs off the drawn DTC alone (DRC in the kit's KLayout deck and Magic's rules, LVS, and the INL row on its extraction) and includes the locked `signoff/dtc.limits.toml`, with the layout fault. CI runs both side by side after `make layout extracted`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints in full. That list holds every row of the specification not yet met, and every block, fault and case not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a leaf, and `plumb_edge.spice`, which wires them |
| layout/ | the script that draws the DTC |
| benches/ | ngspice decks of the block benches, and the package model |
| rtl/ | synthesisable SystemVerilog of the loop logic, with `pll_digital` as the top for lint and synthesis |
| tb/ | Icarus testbenches, the d_cosim wrappers, the behavioural DCO model of the settling run, the cocotb logic cases and the bring-up code's shim and test |
| model/ | the edge-by-edge loop model, its block fits (model/fits), the jitter estimate and the spur and step-error extractors |
| scripts/ | the loop, settling, model, bring-up, spur, logic and flow benches and the measurements they use |
| sw/ | the bring-up code in C, built with g++ into a library |
| flow/ | the OpenROAD flow's configuration, constraints and hooks for the logic |
| tests/ | pytest cases of the measurements |
| doc/ | design notes, the design review and the notes on design failures |

Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb), and `make loop`, `make test` and every bench target install them first. The model and the logic cases build the RTL with Verilator and run it through cocotb.
