# DCO: core, banks and tuning

The oscillator is a 1 nH coil (coil_pi, Q 10 at 3 GHz) across a tank of about 2.9 pF at the middle channel. A complementary cross-coupled core replaces the tank loss, a MIM coarse bank sets the band, and a MOS fine bank does the tuning the loop sees. About 85 % of the tank is MIM (the fixed part plus the coarse bank), so the band moves with the MIM corner while the fine step stays nearly put. We size the coarse range wide enough for that, and the fine range at about four coarse steps.

## Core

dco_core has an NMOS pair (nfet_01v8_lvt, W 60 um, L 0.15 um) and a PMOS pair (pfet_01v8_lvt, W 120 um, L 0.35 um) cross-coupled on tank_p and tank_n. The top source is 110 unit devices (pfet_01v8, W 8 um, L 1 um) mirrored from vbp, so the core draws about 5.2 mA at typical with the top node near 1.5 V. Both pairs are low-threshold devices because the top source needs 0.3 to 0.5 V of its own and the standard pfet could not carry the current in what was left (see the note on core headroom).

The tank common mode settles near 0.75 V. A 1.3 pF MOS capacitor holds the top node against the second harmonic.

The tail gate is a local copy of vbp behind an NMOS pass device, with 0.8 pF of PMOS decoupling to vdda. When en is low the pass device opens and a PMOS pulls the local gate to vdda, which turns the tail off and stops the tank. Note that vbp itself sits near 0.36 V at typical (the unit device needs about 1.44 V of gate drive), which is why an NMOS passes it.

The core runs partly voltage-limited at typical. With the bias current at 0.53 times nominal the swing falls from 2.2 V to 1.7 V differential peak to peak, and at 1.97 times it rises only to 2.5 V, because the top source then runs out of headroom and holds the power near 11.6 mW. The worst case over the three corners and both ends of the bias spread is 1.5 V (ss_125C_1v71 at 0.53 times).

## Coarse bank

cap_bank_coarse has a fixed differential MIM of 1.76 pF and six binary bits. One LSB is a 4.8 um square cap_mim_m3_1 on each side (49 fF) with an NMOS switch (W 7 um) between the two bottom plates. Weak pull-downs and pull-ups gated by the same bit hold the plates at vss when the bit is on and at vdda when it is off, so the switch junctions are reverse biased and add little off capacitance. Bit k repeats the LSB devices 2^k times, so the weights are exactly binary.

| Word | Sense |
|---|---|
| c5..c0 | 1 switches the pair in, a larger code gives a lower frequency |

## Fine bank

One fine unit is a minimum pfet_01v8 (W 0.42 um, L 0.15 um) on each side, with its gate on the tank and its source and drain on the code line. The nwell is on vdda. A high code line inverts the channel under the gate, and a low one leaves it depleted, so a 1 adds capacitance. One unit moves the frequency by about 75 kHz at 2.9 GHz, so no MIM could give such a step.

| Bits | Units each | Driven by |
|---|---|---|
| t30..t0 | 16 | thermometer part of the word (word / 16 segments on) |
| b3..b0 | 8, 4, 2, 1 | low four bits of the word |
| d2..d0 | 1 | sigma-delta dither |

The word runs from 0 to 511 (31 segments and 15 LSBs), and the dither adds up to 3 more units. Every bit is a whole number of identical units, so the bank is monotonic by construction.

The fine range is about 514 units, near four coarse steps. That holds the band search's rounding (half a step and one count, about 9 MHz) and the drift at a held coarse code over temperature and supply (estimated near 15 MHz) with room left.

## Benches

The dco bench (benches/dco.sp) drives vdda and vddd through the package model, feeds vbp from a unit PMOS diode on a res_high_po (6.5 um long, 50 uA at typical), and drives every code bit through a kit inverter (sky130_fd_sc_hd__inv_2) from a DC level. The tank is loaded by a copy of the divide-by-2 clock input (200 fF of MIM into two 40 um lvt gates a side). It starts the tank with `.ic v(tank_p)=0.9 v(tank_n)=0.6`, lets it settle for 1.8 ns, and takes the period over the next six rising crossings of the differential voltage. One ngspice process runs every coarse code at fine words 0 and 511, then five points at the code nearest 2.935 GHz.

| Figure | Meaning |
|---|---|
| f_low_ghz, f_high_ghz | lowest and highest frequency over all bands |
| band_overlap_pct | least overlap of two adjacent bands, as a share of the wider band's fine range |
| tune_coarse, tune_fine | code nearest 2.935 GHz, with the word interpolated linearly between the fine ends |
| kfine_khz | frequency change per fine LSB between words 192 and 320, negative because a larger word lowers the frequency |
| swing_v, power_mw | differential peak-to-peak swing and vdda power at word 256 |
| swing_low_bias_v, swing_high_bias_v, power_high_bias_mw | the same at 0.53 and 1.97 times the stand-in's typical current (res_high_po 17.5 um and 0.95 um) |

scripts/dco_tune.py runs benches/dco_tune.sp with a corner's header and cell netlist for one coarse code and a list of fine words, measures each frequency from the written waveform, and picks the coarse code and fine word for a target frequency. For example:

```
python3 scripts/dco_tune.py --header H --netlist N --coarse 21 --fine 0 256 511 --target 2.935e9
```

The settling run takes the tuning curve through its `frequencies(corner, coarse, words)` function.

## Results

Measured by the dco bench (schematic, with estimated wire loads).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| f_low_ghz (row: at most 2.88) | 2.584 | 2.433 | 2.740 |
| f_high_ghz (row: at least 3.00) | 3.304 | 3.148 | 3.457 |
| band_overlap_pct (row: at least 30) | 72.9 | 69.4 | 76.0 |
| tune_coarse, tune_fine for 2.935 GHz | 27, 194 | 13, 319 | 42, 266 |
| kfine_khz | -82.7 | -86.2 | -80.4 |
| swing_v | 2.20 | 1.81 | 2.60 |
| power_mw | 9.38 | 6.96 | 12.07 |
| swing_low_bias_v | 1.71 | 1.51 | 1.95 |
| swing_high_bias_v | 2.46 | 1.98 | 2.96 |
| power_high_bias_mw | 11.6 | 8.4 | 15.5 |
| wall seconds of the run (one ngspice process) | 357 | 318 | 374 |

Both band edges keep about 5 % of margin at their binding corner (f_high at ss_125C_1v71, f_low at ff_n40C_1v89), which covers the coil's 3 % tolerance (1.5 % in frequency). At tt_27C_1v80, scripts/dco_tune.py measured 2.951334, 2.935176, 2.929856, 2.924557 and 2.908897 GHz at code 27 and words 0, 192, 256, 320 and 511, and picked word 194 for 2.935 GHz, the same as the bench's estimate. Its fine gain over words 192 to 320 (-83.0 kHz) agrees with the bench within 0.4 %.

With en held low from the start, a hand run of the bench at tt_27C_1v80 showed the kick decaying to 77 uV peak to peak by 10 ns and 0.11 mW on vdda, most of it the bias stand-in.

The frequency also moves with the bias current. At the code for 2.935 GHz it falls by 26 MHz at tt_27C_1v80 (49 MHz at ff_n40C_1v89) as the current goes from 0.53 to 1.97 times nominal, about -18 MHz per nominal current at typical. A static error of this size is taken up by band search, but a slow drift of the bias current eats into the fine range, and noise on vbp reaches the tank through the same path.
