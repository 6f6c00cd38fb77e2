# plumb-edge

plumb-edge is a fractional-N clock synthesizer IP on SKY130 at 1.8 V for the PHY of a wide stacked-memory interface. An LC DCO runs at 2.88 to 3.00 GHz from a 100 MHz reference, and a CML divide-by-2 gives four phases at 1.44 to 1.50 GHz to the data and strobe lanes. The feedback divider moves in half DCO periods by picking one of the four phases each reference cycle, a DTC removes the rest of the fractional phase, and a bang-bang detector closes a digital loop written in SystemVerilog.

```
 ref_in ─► ref_buffer ──────────────────────────────┐ clk_ref
                                                    ▼
  ┌──── logic (rtl/, on ~clk_ref and fb) ◄─ bbpd ◄─ dtc ◄─ phase_select ◄─ mmd_tspc
  │ loop filter, fine SDM, frac accumulator,                              ▲    ▲ four CMOS phases
  │ lock detect                                                           │    │
  │   coarse, fine, sdm ─► dco_core + cap banks + coil ─► div2_cml ─► cml_to_cmos (x4)
  │                                                          └──────► cml_buffer (I, Q) ─► lanes
  └── bias (res_high_po) feeds the DCO tail, CML tails and converters
```

## Results

The figures below come from one `signoff run` of the schematics with estimated wire loads, through the benches named. Power is set by the specification at typical only, and the figures at the other corners are given for reference. The loop's power is that of the vdda and vddd pins over the ten live cycles. It holds the 58 kit buffers that stand in for the logic's output drivers, five more as the enable driver and the logic's input loads, and the 200 fF lane loads, but not the logic itself, which has not been through the flow yet. No block is drawn yet, so nothing here is from an extracted layout. The loop model, the LMS loop and the bring-up code are not built yet, so the rows that rest on them are still open and stand in `signoff/pending`.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run | Source |
|---|---|---|---|---|---|---|
| DCO lowest frequency over all bands | at most 2.88 GHz | 2.584 | 2.433 | 2.740 | dco bench | schematic |
| DCO highest frequency over all bands | at least 3.00 GHz | 3.304 | 3.148 | 3.457 | dco bench | schematic |
| Least overlap of adjacent coarse bands | at least 30 % | 72.9 | 69.4 | 76.0 | dco bench | schematic |
| DTC INL over 174 ps, endpoint fit | at most 1.5 ps | 0.63 | 0.22 | 0.81 | dtc bench | schematic |
| DTC INL, 8 mismatch samples at typical | at most 1.5 ps | 0.61 to 0.75 | | | dtc bench | schematic |
| DTC full range | at least 180 ps | 399.5 | 647.1 | 211.7 | dtc bench | schematic |
| DTC bits with the right sign and weight | at least 9 | 10 | 10 | 9 | dtc bench | schematic |
| Good cycles of ten, transistors started in lock | at least 10 | 10 | 10 | 10 | loop bench | schematic |
| Power of the whole loop on transistors | at most 50 mW | 26.1 | 21.7 | 29.0 | loop bench | schematic |
| Settling time to a lock flag that holds | at most 20 us | 5.13 | 5.13 | 5.13 | settle bench | schematic and fitted model |
| Output bits unknown after reset | 0 | 0 | | | logic bench | RTL |

The ten-cycle run starts on 2N = 58.7 with the codes preset, five warm-up cycles with the loop filter frozen and a 30 ps phase error at the detector, and then runs ten reference cycles in the high gear. The start error is placed from a frozen prerun, and in the run above it came out at 15.3 ps at typical, 30.6 ps at the slow corner and 34.6 ps at the fast corner. Every block is transistors, and the logic runs in Icarus through d_cosim. The settling run keeps the DTC, the detector, the reference buffer and the logic as they are, and replaces the DCO and the dividers with an event-driven model fitted to transistor simulations that the run makes at its own corner.

![DCO bands](doc/plots/dco_tuning.png) ![Ten-cycle run](doc/plots/ten_cycle.png)

## Running it

Two commands cover normal use. The first runs the ten-cycle transistor loop at the typical corner and prints its figures. The second builds the logic and runs every test, and it is the command that CI calls.

```
make loop
make rtl test
```

Each bench can be run alone at one corner, for example `make dco CORNER=ss_125C_1v71`. `make settle-gain0` and `make settle-gainhalf` run the settling bench at typical with the DTC gain forced to zero and to half, and fail when either ends in a lock that holds. The benches are `dco`, `dtc`, `dtc_fb`, `settle`, `loop`, `div2`, `phases`, `bbpd`, `bias` and `refbuf`. `make signoff` runs the whole sign-off, which takes tens of minutes.

## Sign-off

The project needs the `signoff` command installed on the machine, together with ngspice, Icarus Verilog, Verilator and Yosys, and the sky130A PDK under `PDK_ROOT`. Its configuration is `signoff/plumb_edge.toml`, which includes the locked limits `signoff/plumb_edge.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints in full. That list holds every row of the specification not yet met, and every block, fault and case not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a leaf, and `plumb_edge.spice`, which wires them |
| benches/ | ngspice decks of the block benches, and the package model |
| rtl/ | synthesisable SystemVerilog of the loop logic |
| tb/ | Icarus testbenches, the d_cosim wrapper and the behavioural DCO model of the settling run |
| scripts/ | the loop and settling runs and the measurements they use |
| tests/ | pytest cases of the measurements |
| doc/ | design notes, the design review and the notes on design failures |

Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest).
