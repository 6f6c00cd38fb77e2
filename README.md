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

RESULTS_TABLE

## Running it

Two commands cover normal use. The first runs the ten-cycle transistor loop at the typical corner and prints its figures. The second builds the logic and runs every test, and it is the command that CI calls.

```
make loop
make rtl test
```

Each bench can be run alone at one corner, for example `make dco CORNER=ss_125C_1v71`. The benches are `dco`, `dtc`, `dtc_fb`, `settle`, `loop`, `div2`, `phases`, `bbpd`, `bias` and `refbuf`. `make signoff` runs the whole sign-off, which takes tens of minutes.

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
