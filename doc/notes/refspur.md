# Reference spur bench

The reference spur is the FM that the reference-rate activity of the divider, the DTC, the detector and the reference buffer puts on the DCO. In lock these blocks repeat the same pattern every 10 ns, so whatever they do to the oscillator comes out as sidebands at 100 MHz and its harmonics. There are two ways in. Their supply and ground currents make ripple on the pins that the oscillator shares through the package (vss above all, and vdda, which feeds the core and the bank code drivers), and their changing input load on the divide-by-2 pulls the tank directly (kickback). The bench (`refspur`, `scripts/refspur.py`) measures both on transistors and turns them into a peak frequency deviation with the DCO's own measured sensitivities.

A sinusoidal FM of peak deviation df at f_m gives first sidebands of (df / f_m) / 2, so the specification's -42 dBc at the reference offset is 1.6 MHz of peak deviation at 100 MHz. `model/spur.py` holds that conversion (`tone_dbc_from_fm`) and the spur extractor that the model bench uses on phase sequences (`largest_spur_dbc`, flat-top window, local peaks only).

## What the bench holds

Every block sits on its own supply pin, and every pin and both grounds reach the board through `package_supply` and `package_ground` (1 nH and 0.2 ohm, damped on-chip decoupling).

| Block | Supply | Driven by |
|---|---|---|
| bias, dco_core, cap banks, coil | vdda | en and bypass (low) from kit buffers on vddl |
| bank code drivers (a kit buf_2 a line, at the banks) | vdda | static codes for 2N = 58.7 |
| div2_cml, two cml_buffer with 200 fF a lane | vdda | the tank, through a 0 V current probe on each side |
| four cml_to_cmos, mmd_tspc, phase_select | vddd | div2 phases |
| ref_buffer, dtc, bbpd | vddq | 1.8 V square from 50 ohm with 150 ps edges |
| modulus, pointer, div_rstn, DTC code | vddl and vssl | kit buf_2, from an fb-clocked accumulator in Icarus (`tb/refspur_stim.sv`) |

The accumulator runs the channel 2N = 58.7 as the logic does: modulus and pointer move 0.3 ns after fb rises, and the DTC code p + G r / (I + F) arrives 0.1 ns after fb falls. The code's scale uses a nominal 0.39 ps a code, so the codes run from 26 to about 420 at every corner. fb, clk_ref, early and late are each loaded by a kit buffer on vddl as the logic's input.

## How the figure is made

The script runs three decks.

1. The oscillator alone (core, banks, coil, bias and code drivers as above) at coarse codes 20 and 44, to pick the code whose middle fine word lies nearest 2.935 GHz, taking 1/f^2 as linear in the code.
2. The oscillator at that code and fine word 256, five times: as it is, with the vdda pin 50 mV up, with the board end of vss 50 mV up, with the code drivers' supply alone 50 mV up, and with 32 more fine LSBs. This gives the DCO gain and the pushing of vdda (core and bias), vss and the code drivers, from the tank's zero crossings between 2 and 6 ns.
3. The divider, DTC, detector and reference buffer for 32 ns, with the tank replaced by two sine sources at 2.935 GHz through 100 ohm, set to the swing and common mode that deck 2 measured on tank_p. The divider is released at 2 ns and the window is the two reference periods from 12 ns. The reference source starts at its mean level, so the bias tee of the reference buffer has no step to recover from, and its first rise at 1 ns places clk_ref near the DTC's output edge as in lock. The bench prints the offset it reached.

From the third deck we take the 100 MHz harmonics of vdda and vss (Hann window over the whole periods, so the 1.5 and 3 GHz tones do not leak in) and the divider's load on each tank node, cycle by cycle, as a capacitance from the fundamental of its current against the tank voltage. The part of that capacitance that repeats at the reference moves the DCO by f (dC_p + dC_n) / (4 C_side), where C_side = 2 / (w^2 L) with the coil's 1 nH.

Each ripple harmonic times its pushing, plus the kickback, is summed as magnitudes, which takes the parts as if they were in phase because the pushing is measured at DC. The spur at each of the first ten harmonics follows from that sum, and `spur_dbc` is the worst of them. The vss ripple grows with frequency up to about 500 MHz and falls beyond, so the worst spur is the fifth harmonic rather than the first. `cpu_s` counts the script and every ngspice run.

The spur row runs the DCO itself beside the divider (`scripts/refspur.py --running-tank`). It reads the FM from the tank's zero crossings after taking out the trapezoidal rule's lag (see the note on the time step read as FM), and takes the larger of that reading and the sum of the parts. A tank stand-in, two sines through 100 ohm into div2_cml, halves the third deck's CPU time and stays as the bench `refspur_standin` (no row) for quick iterations, but an ideal source must not stand in for the DCO in the row's bench, and at the slow corner the stand-in read 4 dB low (below).

## Results

The figures below come from one run of the `refspur` bench at each corner (`signoff sim signoff/plumb_edge.toml refspur --corner C`), on the schematics with estimated wire loads. The pushing is signed, where a positive figure means the DCO speeds up as the pin rises. Ripple and deviation are peak amplitudes.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| coarse code for 2.935 GHz | 29 | 15 | 45 |
| DCO gain (kHz per fine LSB) | -83.1 | -86.2 | -83.8 |
| vdda pushing, core and bias (MHz/V) | -7.1 | -9.2 | +9.4 |
| vss pushing (MHz/V) | +41.3 | +27.8 | +29.4 |
| code driver pushing (MHz/V) | -14.5 | -13.7 | -12.5 |
| vss ripple at 100 MHz (mV) | 0.56 | 0.62 | 0.53 |
| vss ripple at 500 MHz (mV) | 4.7 | 4.3 | 5.2 |
| kickback at 100 MHz, both sides (aF) | 13 | 8 | 24 |
| deviation at 100 MHz, sum of parts (kHz) | 24.8 | 18.2 | 18.5 |
| spur at 100 MHz (dBc) | -78.1 | -80.8 | -80.7 |
| deviation at 500 MHz, sum of parts (kHz) | 220 | 146 | 185 |
| spur_dbc, worst harmonic (dBc) | -73.2 (500 MHz) | -76.7 (500 MHz) | -74.6 (500 MHz) |
| DTC edge against clk_ref (ns) | -0.09 | +0.21 | -0.33 |
| CPU time of the bench (s) | 206 | 196 | 247 |

At every corner almost all of the deviation comes through vss. vdda stays within about 1 mV at every harmonic, because the divide-by-2 and the CML buffers draw a steady current and the code drivers hold their lines in this run. The kickback adds about a tenth. The spur row has more than 30 dB of margin at every corner, and if it ever moves, the place to look is the shared ground return of the DTC and the divider.

The running-tank bench was first run at tt_27C_1v80 (schematic, 354 s of CPU). Read from the running tank, the deviation was 12.6 kHz at 100 MHz and 127 kHz at 500 MHz, against 26.6 kHz and 214 kHz for the sum of the parts in the same run, and its spur_dbc was -73.4 dBc. The tank read less than the parts at the first seven harmonics and up to 16 % more (1.3 dB) at the eighth and ninth, where both lie more than 10 dB below the worst harmonic.

## What the bench leaves out

- The reference is placed in lock by a fixed first rise, not by the loop, so clk_ref and the DTC's edge meet only to within a few hundred ps, and the code's scale is right at typical only, so at the slow and fast corners the DTC's edges keep a sawtooth of tens of ps against the reference.
- Two reference periods do not hold the whole 10-cycle residue pattern of 2N = 58.7, so the fractional tones at 10 MHz spacing leak a little into the reference harmonics.
- The pushing is quasi-static, so the parts are a model of the coupling rather than a reading of it. The cross-check below is the evidence that they bound it.
- The fine sigma-delta's dither lines are held, so their drivers' switching on vdda is not in the ripple. Their effect on the frequency is the modulator's own noise, which the model's jitter estimate carries.
- The divider's change of conductance, which moves the tank's amplitude and through it the frequency, shows only in the running-tank cross-check.

## Running tank at every corner

Run by `signoff sim signoff/plumb_edge.toml refspur_tank` (now the `refspur` bench) once at each of the other corners, schematic with estimated wire loads:

| Corner | spur_dbc, running tank | spur_dbc, stand-in (sign-off run) | deviation at 100 MHz, parts / tank | cpu_s |
|---|---|---|---|---|
| tt_27C_1v80 | -73.4 | -73.1 | 26.6 / 12.6 kHz | 354 |
| ss_125C_1v71 | -72.8 | -76.8 | 20.4 / 30.3 kHz | 298 |
| ff_n40C_1v89 | -74.6 | -74.7 | 16.8 / 14.6 kHz | 470 |

At ss the tank itself moves more than the quasi-static parts predict, so the stand-in was 4 dB optimistic there. The row now takes the running tank at every corner.
