# plumb-edge datasheet

plumb-edge is a fractional-N clock synthesizer IP on SKY130 at 1.8 V for the PHY of a wide stacked-memory interface. An LC DCO runs at 2.88 to 3.00 GHz from a 100 MHz reference, and a CML divide-by-2 turns it into four phases at 1.44 to 1.50 GHz for the data and strobe lanes. The loop bandwidth is near 1 MHz.

The feedback divider moves in half DCO periods by picking one of the four phases each reference cycle, so the ratio steps from 28.5 to 30.0 DCO periods. A DTC removes the rest of the fractional phase, which is up to half a DCO period (174 ps at 2.88 GHz), so the bang-bang detector only sees a small error. An LMS loop on the detector's sign trims the DTC gain and the phase offsets. The loop filter, the sequencer, band search, lock detection and the register block are SystemVerilog on sky130_fd_sc_hd, and software reaches them over APB.

## Block diagram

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

The coil is a pi model of Q 10 and lives outside the drawn cells. Only the DTC is drawn so far (131.8 by 318.8 um). Every other block is a schematic with estimated wire loads, so no area or pin placement is given for the whole IP yet.

## Pins

These are the pins that a user connects. The nets between the analog top and the logic (clk_ref, fb, early, late, the DCO and DTC codes, the enables and the divider controls) are wired inside the IP and are listed in Block ports and nets.

| Pin | Direction | Supply | Description |
|---|---|---|---|
| ref_in | in | vddq | 100 MHz reference, AC-coupled on chip into a self-biased inverter |
| clk_i_p, clk_i_n | out | vdda | I output pair, CML, 1.44 to 1.50 GHz |
| clk_q_p, clk_q_n | out | vdda | Q output pair, CML, one DCO half period (a quarter of the output period) after I |
| pclk | in | vddl | APB clock |
| presetn | in | vddl | APB reset, active low |
| psel, penable, pwrite | in | vddl | APB control |
| paddr[7:0] | in | vddl | APB address |
| pwdata[31:0] | in | vddl | APB write data |
| prdata[31:0] | out | vddl | APB read data |
| pready | out | vddl | held at 1, so every access completes without wait states |
| rstn | in | vddl | asynchronous reset of the loop logic, active low, released through two flops on the inverted reference |
| lock | out | vddl | lock flag, the same as STATUS.lock |
| vdda | supply | | bias, DCO core, bank code drivers, divide-by-2 and CML output buffers |
| vddd | supply | | divider path: CML-to-CMOS converters, modulus counter and phase selector |
| vddq | supply | | quiet supply of the two timing paths into the detector: reference buffer, DTC and detector |
| vddl | supply | | logic |
| vss | ground | | analog ground, shared by every block on vdda, vddd and vddq |
| vssl | ground | | logic ground |

The four phases in order are clk_i_p, clk_q_p, clk_i_n and clk_q_n, each one DCO half period after the one before. There is no pslverr, and an address that holds no register reads as 0.

## Registers

Every register is 32 bits wide on `pclk`, unused bits read as 0, and every register resets to the value given. The details are in Registers and start-up.

| Address | Name | Access | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0 enable, 1 lms_enable, 2 gain_hold, 6:3 lms_mu | 0x18 | loop control, see below |
| 0x04 | CHANNEL | rw | 25:20 I, 19:0 F | 58.0 (0x03A00000) | channel word 2N = I + F, F in units of 2^-20 |
| 0x08 | KP_HIGH | rw | 23:0 | 589824 | proportional gain of the high gear, 2^-16 fine LSB a decision |
| 0x0C | KI_HIGH | rw | 23:0 | 4096 | integral gain of the high gear |
| 0x10 | KP_NORMAL | rw | 23:0 | 16384 | proportional gain of the normal gear |
| 0x14 | KI_NORMAL | rw | 23:0 | 256 | integral gain of the normal gear |
| 0x18 | GAIN_PRESET | rw | 17:0 | 160000 | DTC gain G loaded at start-up and at a channel write unless held, 1/4 code a reference period |
| 0x1C | PEDESTAL | rw | 9:0 | 53 | DTC pedestal in codes, applied at the next acquisition |
| 0x20 | STATUS | ro | see below | 0 | loop status |
| 0x24 | GAIN | ro | 17:0 | 0 | live DTC gain G from the LMS |

| CONTROL field | Meaning |
|---|---|
| enable | 1 starts the bias, the DCO and an acquisition. 0 turns the loop off and clears cal_fail. |
| lms_enable | 1 lets the LMS trim G and the phase offsets from the end of phase acquisition on. |
| gain_hold | 1 keeps the present G when a new channel is written. 0 loads GAIN_PRESET at start-up and at every channel write. A relock never reloads G. |
| lms_mu | LMS step as a right shift (3 after reset) |

| STATUS bits | Name | Meaning |
|---|---|---|
| 0 | lock | lock flag, the same as the `lock` pin |
| 1 | cal_fail | calibration or acquisition failed, and no lock will be given until a new channel is written or enable is cleared |
| 2 | balance_ok | early and late balanced over the last window |
| 3 | corr_ok | correlation of the detector's sign with the residue small over the last window |
| 4 | channel_error | the last channel write was refused |
| 5 | busy | a written value has not reached the reference domain yet |
| 11:8 | state | sequencer state, from the table below |
| 21:16 | band | coarse code in use |

STATUS and GAIN are snapshots taken together in the reference domain, so they are a few reference cycles old and always consistent with each other.

| State code | State | What happens | Leaves when |
|---|---|---|---|
| 0 | OFF | everything off | enable is set |
| 1 | BIAS | bias on | 200 cycles (2 us) |
| 2 | DCO | DCO on, tail filter bypassed | 100 cycles |
| 3 | RESTART | divider held in reset, bypass off | 4 cycles, then the channel (and G unless held) are loaded |
| 4 | BAND | band search on the coarse code, fine word at 256 | 8 windows |
| 5 | FREQ | fine search on the 9-bit fine word | 6 windows |
| 6 | PHASE | divider released, loop in the high gear | balance has held for 640 cycles |
| 7 | NORMAL | normal gear, LMS on if enabled | lock flag, at least two 256-cycle windows after entry, 16 in a row while G calibrates from GAIN_PRESET |
| 8 | LOCKED | lock pin high | lost balance or the fine word at an end, which relocks from RESTART |
| 9 | FAILED | cal_fail set, lock low, LMS off | new channel, or enable cleared |

The channel is one register, so a write is atomic. For example 2N = 58.7 is written as `(58 << 20) | 734003` = 0x03AB3333. A word below 57.0 or above 60.0 is refused, the register keeps its old value and channel_error is set until the next accepted channel write. The DCO runs at 2N times 50 MHz, so 58.7 puts it at 2.935 GHz and the outputs at 1.4675 GHz.

## Bring-up

The bring-up code in sw/ follows this sequence.

1. Power the supplies, start the reference and release presetn and rstn. Leave the gains, GAIN_PRESET and PEDESTAL at their resets unless the application needs other values.
2. Write CHANNEL and check that STATUS.channel_error is clear.
3. Write CONTROL with enable and lms_enable set and lms_mu at 3 (0x1B). The sequencer runs the bias and DCO start-up, then band search and fine search, which together take 15.2 us, then phase acquisition in the high gear and the normal gear with the LMS.
4. Poll STATUS until lock or cal_fail is set, or wait for the `lock` pin. From the reset gain the first lock comes 86 to 243 us after the enable at the three corners (model bench, clean-clone run of f8728f2). G is calibrating until then: a lost balance does not relock, G adapts with twice its step whatever the balance, and the lock flag must hold for 16 windows of 256 cycles (Registers and start-up, Calibrating G from GAIN_PRESET). In FAILED, write a new channel or clear enable to try again.
5. After the first lock, set gain_hold (CONTROL = 0x1F) so that a later channel write keeps G. Each accepted channel write restarts from RESTART with the bias and DCO left on.

Calibrate from the reset gain on a channel at least 2^-10 from an integer or half of 2N, for example 58 + 2^-7, 60 - 2^-7, 59 - 2^-9 or 58.7. On the first three of those G comes within 3 % in 4,649 to 20,794 reference cycles from the enable at the three corners (the same runs). Closer to an integer the residue moves too slowly for G to be learnt within 40,000 cycles at typical and ss_125C_1v71 (11.6 % off after 40,000 on 58 + 2^-12, runs in Bring-up from the reset DTC gain), so reach such a channel by writing it with G held.

The sequencer ends in FAILED when G sits at a clamp (0 or 2^18 - 1) at the end of a window with the LMS enabled, when no lock flag comes within 160 windows of 256 cycles (about 410 us) in NORMAL, or when four acquisitions in a row end without a lock. The lock flag needs the detector's sign to be uncorrelated with the residue to set, but once set it is cleared only by a lost balance or the fine word at an end. corr_ok keeps reporting the correlation.

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply vdda, vddd, vddq, vddl | 1.71 | 1.80 | 1.89 | V | |
| Temperature | -40 | 27 | 125 | C | |
| Reference frequency | | 100 | | MHz | |
| Reference phase noise | | -140 | | dBc/Hz | assumed by the jitter estimate, at 10 kHz offset and falling as 1/f to a -155 dBc/Hz floor |
| Reference drive | | 1.8 | | V | square wave from 50 ohm with 150 ps edges, as simulated |
| Channel 2N | 57.0 | | 60.0 | | in steps of 2^-20, see the note below |
| DCO frequency | 2.88 | | 3.00 | GHz | 2N = 57.6 to 60.0 |
| Output frequency | 1.44 | | 1.50 | GHz | |
| Output load | | 200 | | fF | on each output pin, as simulated |

The register block accepts 2N from 57.0, but a channel below 57.6 puts the DCO under 2.88 GHz. The DCO reaches that far at every corner and the spur sweep covers it, but the specification does not ask for it.

The sign-off corners are tt_27C_1v80, ss_125C_1v71 with the passives at their high end, and ff_n40C_1v89 with the passives at their low end.

## Performance

Every row of the specification and every row that the project added is listed below with its limit and its figure at each corner. Source says whether a figure comes from a schematic, an extracted layout, the model or an estimate. Model figures come from the edge-by-edge Python model around the RTL under Verilator, with every parameter fitted by short transistor runs that the bench makes at its own corner. The table's figures come from the clean-clone run of d004c47; the runs of 3dc3bda and f8728f2 are those that other parts of this page quote.

| Run | What it is |
|---|---|
| clean-clone run of 3dc3bda | the clean-clone run of .ci/run at the commit that ran every bench in one process, with the bring-up cases in the model bench and the shorter block fits |
| clean-clone run of f8728f2 | the clean-clone run of .ci/run at the commit that calibrates G from GAIN_PRESET in the normal gear, with the bring-up runs from the reset gain in the LMS rows, and skips the flow's repair after global routing |
| clean-clone run of d004c47 | the clean-clone run of .ci/run at the commit whose bias cell feeds the divider chain from a resistor-fed leg of its own, with three-finger hold pairs in the divide-by-2, and whose detector fit loads clk_ref with the analog top's wire load |

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run | Source |
|---|---|---|---|---|---|---|
| DCO lowest frequency over all bands (GHz) | at most 2.88 | 2.582 | 2.433 | 2.746 | dco bench, clean-clone run of d004c47 | schematic |
| DCO highest frequency over all bands (GHz) | at least 3.00 | 3.303 | 3.147 | 3.470 | dco bench, clean-clone run of d004c47 | schematic |
| Least overlap of adjacent coarse bands (%) | at least 30 | 72.9 | 66.3 | 75.9 | dco bench, clean-clone run of d004c47 | schematic |
| Divide-by-2 gives four phases from 2.5 GHz at -40 and 125 C and 1.71 and 1.89 V, on the bias cell | 1 | 1 | 1 | 1 | div2 bench at each corner's four points, clean-clone run of d004c47 | schematic |
| The same from 2.94 GHz | 1 | 1 | 1 | 1 | div2 bench, clean-clone run of d004c47 | schematic |
| The same from 3.3 GHz | 1 | 1 | 1 | 1 | div2 bench, clean-clone run of d004c47 | schematic |
| Reference spur at the DCO (dBc) | at most -42 | -70.9 | -71.9 | -72.2 | refspur bench with the DCO running, clean-clone run of d004c47 | schematic, DTC extracted |
| DTC INL over 174 ps, endpoint fit, on 38 codes, from 10 ps above code 0, drawn DTC's own configuration (ps) | at most 1.5 | 0.62 | 0.62 | 1.29 | dtc bench (DRC clean, LVS matched), clean-clone run of d004c47 | extracted |
| DTC INL over 174 ps, endpoint fit, on 38 codes, from 10 ps above code 0 (ps) | at most 1.5 | 0.61 | 0.60 | 1.30 | dtc bench, clean-clone run of d004c47 | extracted |
| DTC INL, 8 mismatch samples, on the same codes up to 576 (ps) | at most 1.5 | 0.56 to 0.65 |  |  | dtc bench, clean-clone run of d004c47 | extracted |
| DTC full range (ps) | at least 180 | 442.2 | 791.7 | 243.7 | dtc bench, clean-clone run of d004c47 | extracted |
| DTC bits with the right sign and weight | at least 9 | 10 | 10 | 9 | dtc bench, clean-clone run of d004c47 | extracted |
| Worst fractional spur over the channel sweep, after LMS (dBc) | at most -35 | -48.4 | -48.9 | -44.4 | model bench, clean-clone run of d004c47 | model on fits, DTC extracted |
| The same, stretch | at most -45 | -48.4 | -48.9 | -44.4, unmet | model bench, clean-clone run of d004c47 | model on fits, DTC extracted |
| Least share of a sweep window with the lock flag set (project row) | 1 | 1 | 1 | 1 | model bench, clean-clone run of d004c47 | model on fits, DTC extracted |
| DTC gain error after LMS, worst over the LMS runs, the bring-up runs from the reset gain and the sweep (%) | at most 3 | 0.46 | 0.57 | 0.90 | model bench, clean-clone run of d004c47 | model on fits, DTC extracted |
| Reference cycles from the reset gain to within 3 %, worst of the three LMS runs and the three bring-up runs | at most 40,000 | 19,058 | 21,379 | 5,937 | model bench, clean-clone run of d004c47 | model on fits, DTC extracted |
| Integrated jitter, 10 kHz to 50 MHz (ps rms) | at most 2.0 | 0.26 | 0.82 | 1.24 | model bench, clean-clone run of d004c47 | estimate, DTC extracted |
| The same, stretch | at most 1.7 | 0.26 | 0.82 | 1.24 | model bench, clean-clone run of d004c47 | estimate, DTC extracted |
| Lock held while the die drifts at a held coarse code (project row) | 1 | 0, unmet | 0, unmet | 0, unmet | model bench, clean-clone run of d004c47 | model on fits, DTC extracted |
| Lock time from the bring-up code's channel write, band search included, gain held (us) | at most 60 | 53.12 | 53.12 | 50.56 | model bench, bring-up cases, clean-clone run of d004c47 | model on fits, DTC extracted |
| Good cycles of ten, transistors started in lock, at typical | at least 10 | 10 |  |  | loop bench, clean-clone run of d004c47 | schematic, DTC extracted |
| Good cycles of ten, every corner | at least 10 | 10 | 10 | 10 | loop bench, clean-clone run of d004c47 | schematic, DTC extracted |
| Power of the whole loop on transistors (mW) | at most 50 at typical | 28.32 | 21.73 | 35.09 | loop bench, clean-clone run of d004c47 | schematic, DTC extracted |
| Power of the analog blocks (mW), the IP's 50 less the logic's 12 | at most 38 at typical | 28.32 | | | loop bench, clean-clone run of d004c47 | schematic, DTC extracted |
| Power of the logic (mW) | at most 12 at typical | 41.1, unmet (vectorless) | | | flow bench, clean-clone run of d004c47 | routed layout of the logic |
| Model against transistors on the step response (%) | at most 20 | 14.94 | 66.32, unmet | 17.25 | loop bench, clean-clone run of d004c47 | model and schematic, DTC extracted |
| Settling time to a lock flag that holds, at typical (us) | at most 20 | 5.13 |  |  | settle bench, clean-clone run of d004c47 | schematic and fitted model, DTC extracted |
| Settling time, every corner (us) | at most 20 | 5.13 | 10.25 | 5.13 | settle bench, clean-clone run of d004c47 | schematic and fitted model, DTC extracted |
| Failed checks of the logic bench | 0 | 0 |  |  | logic bench, clean-clone run of d004c47 | RTL around the model |
| Calibration that can't succeed is flagged | 1 | 1 |  |  | logic bench, clean-clone run of d004c47 | RTL around the model |
| Output bits unknown after reset | 0 | 0 |  |  | logic bench, clean-clone run of d004c47 | RTL |
| Violations after detailed routing | 0 | 0 |  |  | flow bench, clean-clone run of d004c47 | routed layout of the logic |
| Worst setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | -14.13, unmet |  |  | flow bench, clean-clone run of d004c47 | routed layout of the logic |
| Worst hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.122 |  |  | flow bench, clean-clone run of d004c47 | routed layout of the logic |
| Timing derate in the slack figures (%) | at least 5 | 5 |  |  | flow bench, clean-clone run of d004c47 | routed layout of the logic |

The logic bench and the flow have no process corners of their own, so their rows are given at typical only. The specification sets power at typical only, and the figures at ss and ff are given for reference. Power is that of the vdda, vddd, vddq and vddl pins over the ten live cycles, with the kit inverters that stand in for the logic's drivers and the 200 fF lane loads. It does not hold the logic itself. The flow reads 41.5 mW for the logic at typical on its routed layout, a vectorless upper estimate with OpenSTA's default activity, which would take the total to about 70 mW against the 50 mW limit. A figure from real activity and clock gating of idle domains are still to come.

Rows that are not met or not built yet are these.

| Row | Status | Best figure | Reason |
|---|---|---|---|
| Setup slack of the logic | unmet | -14.13 ns at the slow corner, -1.81 ns at the fast | the reference-domain arithmetic, the DTC code in the fb domain and the words between fb and the reference take longer than their periods even before placement. The logic must be pipelined further (Logic through the OpenROAD flow). |
| Power with the logic | unmet in total | 28.32 mW without the logic, 41.1 mW for the logic (vectorless upper estimate) | see above |
| Model against transistors at ss_125C_1v71 | unmet | 66.32 % (42.51 % with the DTC as a line and the deck's divider timing, on an earlier cut) | the deck's DTC delay depends on the pointer that launched fb by up to 10.2 ps, and the phase fit's pointer spacings differ from the deck's by up to 5.6 ps. Neither is in a block fit yet. |
| Lock held under drift | unmet | 0 | the die's drift at a held coarse code (+22.2 and -15.4 MHz at typical) is larger than the fine range of 42.8 MHz. Band tracking in the logic is the planned fix. |
| Fractional spur, stretch, at ff_n40C_1v89 | unmet, gates nothing | -44.4 dBc | |

## Jitter

Jitter and phase noise are estimates from the devices' .noise and the oscillator's impulse sensitivity function, with noise sequences shaped to those spectra and run through the model. They are never taken from a noiseless run. The output's excess phase is read at the ideal reference instants, so reference noise passes in band and is rejected out of band, as at the output. Each source's part is the total less the run without that source, in power, with every run 2^17 cycles long and the same seeds for the sources left in. The figures below are in ps rms from 10 kHz to 50 MHz (model bench, clean-clone run of 3dc3bda, DTC extracted, estimate).

| Source | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| DCO core | 0.03 | 0.07 | 0.80 |
| tail and bias | 0.12 | 0.12 | 1.32 |
| reference source and buffer | 0.14 | 0.13 | 0.44 |
| DTC and detector | 0.10 | 0.78 | 0.00 |
| root-sum-square of the parts | 0.21 | 0.80 | 1.60 |
| total | 0.26 | 0.82 | 1.34 |
| noiseless run (limit cycle, DTC, modulator), not a part | 0.17 | 0.21 | 0.13 |
| total on the sweep's worst-spur channel, model_review bench | 0.42 (57 + 2^-7) | 0.85 (60 - 2^-7) | 1.43 (58.5 + 2^-12) |

The parts don't add up exactly, because the bang-bang detector's gain depends on the total noise. A part smaller than the scatter between two runs that differ only in a seed (0.06, 0.14 and 0.31 ps at tt, ss and ff) is not resolved. At ss_125C_1v71 the DTC and detector part is high because the detector's noise fit rests on a held point that gives 3.49 ps an edge, where seeded transients show about 0.4 ps. The estimate has no supply-noise part, because no supply noise spectrum is set for the pins.

## Limitations

- The logic has no band tracking yet, so the loop loses lock when the die's temperature moves far enough at a held coarse code (the drift row above).
- The window counter is not yet a port of the analog top, so band search has run only around the model.
- The lock flag does not check the DCO's frequency. A DCO held 100 MHz above its highest band still reaches LOCKED in the model with the flag set (bring-up bench), so a channel that the DCO can't reach is not reported as a failure yet.
- From the reset gain, G is learnt slowly within about 2^-11 of an integer of 2N (11.6 % off after 40,000 cycles on 58 + 2^-12 at typical), so the calibration must run on a channel further out (Bring-up).
- There is no reference monitor yet. The logic runs on the reference, so STATUS and the `lock` pin can hold their last values if the reference stops.

## Plots

![DCO bands](plots/dco_tuning.png)

Each coarse band of the DCO from fine word 0 to 511 at the three corners, from the dco bench (schematic). The band table is a fit to 13 transients, so the bands between the measured codes are fitted (generated by scripts/plots.py from the run named in doc/plots/README.md).

![DTC layout](plots/dtc_layout.png)

The DTC as drawn, with diffusion, poly, met1 to met4, the MIM top plates and the port labels (generated by scripts/plot_layout.py from the layout script's GDS).

![Phase noise by source](plots/phase_noise.png)

L(f) at a 2.94 GHz DCO carrier from 10 kHz to 50 MHz, with the total, each source's part and the noiseless run (limit cycle, DTC and modulator), which is not random noise. It is an estimate from the model bench with noise sequences shaped to simulated spectra and the DTC extracted (generated by scripts/plots.py from the run named in doc/plots/README.md).

![Lock transient](plots/lock_transient.png)

Frequency error and phase error of the bring-up run on the model, with the sequencer's states as shaded spans and the lock flag (generated by scripts/plots.py from the run named in doc/plots/README.md).
