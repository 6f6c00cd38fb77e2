# Block ports and nets

Every leaf is one subcircuit in `spice/NAME.spice`, and `spice/plumb_edge.spice` wires them together. Bits are listed LSB first, so `c0` is bit 0 of the coarse word. A digital input of an analog block is a full-swing CMOS level, driven by a standard cell in the logic (in benches, by a `sky130_fd_sc_hd__buf_2` or `inv_2` from the kit on the logic's own supply pair).

## Supplies and bias

| Net | Meaning |
|---|---|
| vdda | 1.8 V analog supply: bias, DCO core, bank code drivers, divide-by-2, CML buffers |
| vddd | 1.8 V supply of the divider path: converters, counter, selector |
| vddq | 1.8 V quiet supply of the two timing paths into the detector: reference buffer, DTC, detector |
| vss | analog ground, shared by every block above |
| vddl, vssl | the logic's own supply and ground (outside `plumb_edge`) |
| vbn | NMOS bias gate voltage from `bias`, for CML and converter tails |
| vbp | PMOS bias gate voltage from `bias`, for the DCO top current source |

Every pin, vss included, reaches the board through the package model in `benches/package.spice`, so no bench has an ideal ground for the IP.

| Subcircuit | Ports | What it is |
|---|---|---|
| package_supply | pin chip vss | 1 nH and 0.2 ohm from the board pin to the chip rail, and a damped `decap_mos` from the rail to the chip's ground |
| package_ground | chip board | 1 nH and 0.2 ohm from the chip's ground to the board (node 0 in a bench) |

Each `decap_mos` is about 20 pF of MOS gate behind about 10 ohm of poly, which is near the package impedance, so a current step on a rail settles within about a nanosecond instead of ringing for a reference period.

The unit devices are an nfet_01v8 of W 4 um and L 1 um, and a pfet_01v8 of W 8 um and L 1 um with its source on vdda, each carrying 50 uA at typical. A consumer mirrors `vbn` or `vbp` with multiples of the unit device, and decouples the line with kit MOS capacitance at its own end. `vbp` comes from the bias cell's beta multiplier and `vbn` from its unit NMOS fed from vdda through a res_high_po, whose current holds within 40 to 64 uA over the supply, temperature and process ranges. The divider benches bias vbn from the bias cell itself.

## Leaves

| Leaf | Ports (in order) |
|---|---|
| bias | en vbn vbp vdda vss |
| ref_buffer | ref_in clk_ref vddq vss |
| dco_core | tank_p tank_n vbp en bypass vdda vss |
| cap_bank_coarse | tank_p tank_n c0 c1 c2 c3 c4 c5 vdda vss |
| cap_bank_fine | tank_p tank_n t0 ... t30 b0 b1 b2 b3 d0 d1 d2 vdda vss |
| div2_cml | tank_p tank_n i_p i_n q_p q_n vbn vdda vss |
| cml_buffer | in_p in_n out_p out_n vbn vdda vss |
| cml_to_cmos | in_p in_n out vbn vddd vss |
| mmd_tspc | clk modulus rstn tc mid vddd vss |
| phase_select | ph0 ph1 ph2 ph3 tc mid ptr0 ptr1 rstn fb vddd vss |
| dtc | in k0 ... k9 out_p out_n vddq vss |
| bbpd | clk d_p d_n early late vddq vss |
| decap_mos | vdd vss |

The coil `coil_pi` (tank_p tank_n vss) lives in `spice/coil_pi.spice`, outside every cell. Its global parameter `coil_scale` (1 by default) scales the inductance and its loss together for the tolerance runs.

In `dco_core`, `en` low turns the tail off. `bypass` high shorts the tail gate's low-pass (about 100 kHz), so the tail settles within a few nanoseconds. The sequencer holds `bypass` high from DCO enable until band search starts.

## Levels above the leaves

`spice/plumb_edge.spice` holds two subcircuits. `dco` is the oscillator as the chip sees it: `dco_core`, both banks, the coil and one `sky130_fd_sc_hd__buf_2` on vdda for every code bit, placed at the banks, because a fine unit's capacitance follows the level of its code line.

| Subcircuit | Ports (in order) |
|---|---|
| dco | tank_p tank_n vbp en bypass c0 ... c5 t0 ... t30 b0 ... b3 d0 d1 d2 vdda vss |
| plumb_edge | ref_in clk_i_p clk_i_n clk_q_p clk_q_n clk_ref fb early late en bypass div_rstn modulus ptr0 ptr1 k0 ... k9 c0 ... c5 t0 ... t30 b0 ... b3 d0 d1 d2 vdda vddd vddq vss |

In `plumb_edge`, `en` enables the bias cell and the DCO together. Every digital input (en, bypass, div_rstn, modulus, ptr0, ptr1, k*, c*, t*, b*, d*) is a logic level from the logic's drivers on vddl and vssl.

## Codes and their sense

| Word | Bits | Sense |
|---|---|---|
| coarse | c5..c0, binary | 1 switches a MIM pair onto the tank, so a larger code gives a lower frequency |
| fine | t30..t0 thermometer of 16 LSB each, b3..b0 binary, d2..d0 dither units of 1 LSB each | 1 adds capacitance, so a larger word gives a lower frequency |
| modulus | 1 bit | 1 makes the next count 15 divide-by-2 cycles, 0 makes it 14 |
| ptr | ptr1 ptr0 | phase used for the next feedback edge, 0 to 3 |
| dtc code | k9..k0, binary | 1 adds load, so a larger code gives a later edge |

## Phases and feedback

`div2_cml` gives I and Q. The converters turn them into four CMOS phases, each one DCO half period after the last.

| Phase | Converter inputs |
|---|---|
| ph0 | i_p, i_n |
| ph1 | q_p, q_n |
| ph2 | i_n, i_p |
| ph3 | q_n, q_p |

`mmd_tspc` counts rising edges of ph0 and pulses `tc` high for one ph0 cycle at the end of each count of 14 or 15. It samples `modulus` late in the count, at least 3 ns after the count starts, so a word written on the feedback edge applies to the count already running. `mid` rises 10 or 11 ph0 cycles into the count and falls at its end.

`phase_select` retimes `tc` through the phases in the order 0, 3, 2, 1 so that each hop has 400 ps or more, and passes the first rising edge of phase `ptr` after the count. `fb` rises on that edge and is held high until `mid` rises in the next count, about half a reference period. The detector samples a level, so a long high time keeps its sign right for a phase error of up to about 5 ns either way.

The DTC code must change only after fb falls and be stable 0.8 ns later, because the DTC recharges the bottom plates of its switched-off units in a pulse that starts at fb's falling edge. A unit switched off outside that pulse keeps acting as if it were on until the next one.

## Logic in the loop

The logic runs inside ngspice through d_cosim with one input vector and one output vector (module `pll_top_cosim` in `tb/`).

| din bit | Signal |
|---|---|
| 0 | clk_ref |
| 1 | fb |
| 2 | early |
| 3 | late |
| 4 | rstn |

| dout bits | Signal |
|---|---|
| 0 | dco_en |
| 1 | div_rstn |
| 2 | modulus |
| 4:3 | ptr[1:0] |
| 14:5 | dtc_code[9:0] |
| 20:15 | coarse[5:0] |
| 51:21 | fine_therm[30:0] |
| 55:52 | fine_bin[3:0] |
| 58:56 | fine_dither[2:0] |
| 59 | lock |
