# Logic through the OpenROAD flow

The product logic, pll_digital with the register block, sequencer, band search and loop core, goes through the stock OpenROAD flow scripts for sky130hd. Yosys reads the SystemVerilog with read_slang, and the flow then floorplans, places, builds the three clock trees, repairs timing, routes, fills and writes its final report on OpenRCX parasitics. The flow's LVS target is never run, because it fails as installed. One more OpenROAD run reads the routed layout at typical for its power.

`python3 scripts/flow.py --out DIR` runs it by hand. As the flow bench it works in $SIGNOFF_DIR instead. The flow's own folders (logs, objects, reports, results) go to DIR/orfs, so nothing is written into the flow's installation or the repository. The script prints:

| Figure | Read from |
|---|---|
| route_violations | the last violation count of detailed routing (5_2_route.log) |
| setup_slack_ns, hold_slack_ns | the worst of the slow and fast corners, from the section that flow/corner_slack.tcl adds to the final report (6_finish.rpt) |
| derate_pct | the smaller of the early and late derates in the flow's final SDC (6_final.sdc) |
| logic_power_mw | report_power at typical on the final layout and its parasitics (flow/power.tcl), vectorless with OpenSTA's default activity |
| cpu_s | the CPU time of every process the script started |

A failed flow step, a missing report or a line it can't parse ends the script with an error and no figures.

## Settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the flow repairs and reports both |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | the kit has no standard-cell view at ss, 125 C and 1.71 V, so we take the standard slow file, which is slower |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | likewise above 1.89 V, which is the faster side for hold |
| HOLD_SLACK_MARGIN | 0.05 ns | hold is repaired with a little to spare at both corners |
| Derate | 5 % early and late on every cell and net | set in the SDC and read back from the flow's final SDC |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | routes with no violation left |
| SYNTH_ARGS | -noabc | the generic ABC pass is skipped, the flow's own mapping to the kit runs |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired after the tree, once the in-lock view of fb exists (below) |
| SKIP_INCREMENTAL_REPAIR | 1 | the repair after global routing stopped with GRT-0232 in its incremental routes (Flow: repair after global routing), so timing is repaired once, after the tree |
| NUM_CORES | 4 | detailed routing takes most of the run and scales with threads |

## Clocks

The reference domain runs on the falling edge of clk_ref, and fb is timed twice on its own pin.

| Clock | Pin | Period | High | Times |
|---|---|---|---|---|
| clk_ref | clk_ref | 10 ns | 5 ns | the reference domain, on the falling edge |
| pclk | pclk | 7.5 ns | 3.75 ns | the register block's APB side |
| fb | fb | 8.2 ns | 4.1 ns | the fb domain and its outputs at the shortest count |
| fb_lock | fb | 10 ns | 5 ns | every word between fb and the reference, in lock |

The shortest count is 2N = 57.0, which is 57 half periods, with the DCO at the top edge of its tuning range (3.47 GHz at ff, 144.1 ps a half period), so 8.21 ns, which we round down to 8.2 ns. In lock fb rises with the reference and falls 5 ns later, close to the inverted reference's edge, so every crossing has half a period. The in-lock view is related to clk_ref with 1 ns of extra setup uncertainty on the crossings, for the DTC's delay, the loop's phase error and the reference's duty cycle. The fast view is asynchronous to clk_ref and exclusive with fb_lock, because out of lock no word crosses that matters.

The tree builder stops with CTS-0114 on a second clock on one pin, so the SDC creates fb_lock only once ::clock_tree_built is set. flow/post_cts.tcl sets it, reads the SDC again, propagates the clocks and repairs timing, and every later step reads the SDC that the flow writes from there. Before the tree the crossings are not timed.

## Ports

| Ports | Constraint | Reason |
|---|---|---|
| psel, penable, pwrite, paddr, pwdata, presetn | input 0.1 to 2.0 ns from pclk | the host launches on the rising edge and releases presetn in step with pclk |
| prdata, pready | output 0 to 2.0 ns before pclk | |
| early, late | input 0.1 to 2.0 ns after clk_ref rises | the detector's latch decides on the rising edge, with time for slow resolution near balance |
| window_count | input 8 ns after the inverted edge, read three cycles later | valid about 5 ns after window_en falls, and still while the window is closed |
| rstn | 5 ns bound, no hold check | asynchronous, into the reset synchroniser only |
| coarse, fine_therm, fine_bin, fine_dither, bias_en, dco_en, bypass, div_rstn, window_en, lock | settled 1 ns before clk_ref rises | they leave on the inverted edge and must not switch near the detector's edge |
| modulus | settled 13 h - 0.15 ns (1.72 ns) after fb rises | the counter reads it on the edge that leaves state a7, with pointer 3 |
| ptr | settled (M - 3) h - 0.15 ns after fb rises | the selector reads it for the next edge |
| dtc_code | settled 0.8 ns after fb falls | the DTC's precharge pulse ends 1.3 ns after that edge at the fast corner |

Every input is driven by a sky130_fd_sc_hd__buf_2 and every output carries 10 fF.

## Crossings

| From | To | Constraint | Reason |
|---|---|---|---|
| pclk | clk_ref, both ways | 7.5 ns datapath bound, no hold check | the control image and the status word cross under a toggle handshake and hold for two receiving cycles or more |
| fb | clk_ref, both ways | the in-lock view, 5 ns less 1 ns | related in lock |
| active_int, active_frac, active_pedestal | fb | 100 ns bound | loaded only while the divider is held in reset |
| gain_half, LMS offsets | code_next | 100 ns bound | reach the code only on the preset edge, after band search |
| reset synchroniser | fb | 100 ns bound | released while the sequencer holds the divider in reset |

## Results

From a single run of the flow bench through `signoff sim signoff/plumb_edge.toml flow` with four threads, on the routed layout with OpenRCX parasitics, at the commit that calibrates G from GAIN_PRESET in the sequencer and skips the repair after global routing. It ran beside one other flow run, and the clean-clone run of f8728f2 gave the same figures with two threads (3442.5 CPU s).

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_ns | -14.13 (slow), -1.81 (fast) | at least 0 |
| hold_slack_ns | 0.338 (slow), 0.122 (fast) | at least 0 |
| derate_pct | 5 | at least 5 |
| logic_power_mw at typical, vectorless upper estimate | 41.1 | 2 in the plan's budget |
| cpu_s | 3397 (four threads) | |
| wall time | 19.3 minutes with four threads | |

The die is 537 x 537 um with 18,977 instances before fill, 1,414 of them flops and 3,468 buffers from timing repair.

## What fails

Setup fails at both corners, and the RTL must change for it to close. The constraints above are what the analog blocks and the plan ask. Each failure has its note, with the path and the change:

- Flow: words that cross between fb and the reference through logic (the LMS and lock detector use the fb registers in their arithmetic, -13.9 ns).
- Flow: the DTC code takes longer than the shortest count (-11.2 ns).
- Flow: reference-domain paths longer than a reference period (the loop filter into the modulator, -10.6 ns).
- Flow: the DTC code and the modulus reach their pins late.
- Flow: the reciprocal and the read data on pclk.
- Flow: logic power against its budget.

Three attempts are recorded against the setup row. The first full run, with the reference domain's outputs budgeted 2.5 ns after the inverted edge, gave -13.85 ns. Settling those outputs 1 ns before the reference's rising edge, where the detector decides, and moving the repair after the clock tree onto the in-lock view of fb gave -13.66 ns. The synthesised netlist alone, timed at the slow corner before placement with ideal clocks, shows why no floorplan or constraint can close it:

| Synthesis | Reference domain | fb domain | pclk |
|---|---|---|---|
| the flow's mapping to the kit (SYNTH_ARGS -noabc, as used) | -13.88 ns, sequencer state into the fine modulator | -14.38 ns, fb_preset_load into the DTC code | -1.52 ns, channel into the reciprocal |
| with Yosys's generic ABC pass | -29.95 ns | -18.94 ns | -14.77 ns |

Two tool facts shaped the constraints. In this OpenSTA, set_max_delay without -ignore_clock_latency adds the capture clock's falling-edge time (5 ns) to the bound, which is why the fb crossings are timed through the related in-lock clock and not through a bound. report_worst_slack has no corner option here, so flow/corner_slack.tcl reads each corner's worst slack directly.
