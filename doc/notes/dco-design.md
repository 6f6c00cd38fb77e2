# DCO: core, banks and tuning

The oscillator is a 1 nH coil (coil_pi, Q 10 at 3 GHz) across a tank of about 2.9 pF at the middle channel. A complementary cross-coupled core replaces the tank loss, a MIM coarse bank sets the band, and a MOS fine bank does the tuning the loop sees. About 85 % of the tank is MIM (the fixed part plus the coarse bank), so the band moves with the MIM corner while the fine step stays nearly put. We size the coarse range wide enough for that, and the fine range at about four coarse steps.

## Core

dco_core has an NMOS pair (nfet_01v8_lvt, W 60 um, L 0.15 um) and a PMOS pair (pfet_01v8_lvt, W 120 um, L 0.35 um) cross-coupled on tank_p and tank_n. The top source is 110 unit devices (pfet_01v8, W 8 um, L 1 um) mirrored from vbp, so the core draws about 5.2 mA at typical with the top node near 1.5 V. Both pairs are low-threshold devices because the top source needs 0.3 to 0.5 V of its own and the standard pfet could not carry the current in what was left (see the note on core headroom).

The tank common mode settles near 0.75 V. A 1.3 pF MOS capacitor holds the top node against the second harmonic.

The tail gate is fed from vbp through an NMOS pass device and a low-pass of about 200 kohm of res_high_po (W 0.35 um, L 220 um) into about 8 pF, the tail's own gates plus a PMOS gate capacitor to vdda. The corner sits near 100 kHz, inside the loop's 1 MHz bandwidth, so the loop tracks whatever bias noise still gets through, and the 110-fold mirror no longer carries the diode's noise up to hundreds of MHz. Note that vbp sits near 0.36 V at typical (the unit device needs about 1.44 V of gate drive), which is why NMOS devices pass it.

With `bypass` high an NMOS switch (W 8 um) shorts the resistor, so the tail follows vbp within nanoseconds. The sequencer holds `bypass` high from DCO enable until band search starts. A filter still settling during band search would move the band by more than the fine word can hold (16 us at a 10 kHz corner), which is why the corner is not lower. When en is low the pass device opens and a PMOS parks the tail gate at vdda, which turns the tail off and stops the tank.

The parked gate has to come back down from vdda when en rises, and the bias cell pulls it down with its own 50 uA only. So even bypassed, the tail takes 93 ns (ff_n40C_1v89) to 212 ns (ss_125C_1v71) to settle within 10 mV of vbp (dco_start bench). `bypass` must stay high for at least 0.5 us after en rises.

## Coarse bank

cap_bank_coarse has a fixed differential MIM of 1.76 pF and six binary bits. One LSB is a 4.8 um square cap_mim_m3_1 on each side (49 fF) with an NMOS switch (W 7 um) between the two bottom plates. Weak pull-downs and pull-ups gated by the same bit hold the plates at vss when the bit is on and at vdda when it is off, so the switch junctions are reverse biased and add little off capacitance. Bit k repeats the LSB devices 2^k times, so the weights are exactly binary.

| Word | Sense |
|---|---|
| c5..c0 | 1 switches the pair in, a larger code gives a lower frequency |

## Fine bank

One fine unit is a minimum pfet_01v8 (W 0.42 um, L 0.15 um) on each side, with its gate on the tank and its source and drain on the code line. The nwell is on vdda. A high code line inverts the channel under the gate, and a low one leaves it depleted, so a 1 adds capacitance. One unit moves the frequency by about 75 kHz at 2.9 GHz, so no MIM could give such a step.

Every code line reaches the bank through its own sky130_fd_sc_hd__buf_2 on vdda, placed at the bank (in the `dco` subcircuit of spice/plumb_edge.spice). An on unit's capacitance follows the level of its line, so the lines must swing between vdda and vss and never carry the logic's supply noise.

| Bits | Units each | Driven by |
|---|---|---|
| t30..t0 | 16 | thermometer part of the word (word / 16 segments on) |
| b3..b0 | 8, 4, 2, 1 | low four bits of the word |
| d2..d0 | 1 | sigma-delta dither |

The word runs from 0 to 511 (31 segments and 15 LSBs), and the dither adds up to 3 more units. Every bit is a whole number of identical units, so the bank is monotonic by construction.

The fine range is about 514 units, near four coarse steps. That holds the band search's rounding (half a step and one count, about 9 MHz) and the drift at a held coarse code over temperature and supply (estimated near 15 MHz) with room left.

## Benches

The dco bench (benches/dco.sp) feeds vdda, vddd, the logic pair vddl and vssl, and the ground vss through the package model. The bias cell itself feeds the tail, as in the chip, and every code bit comes from a kit inverter on vddl through the `dco` subcircuit's own drivers. The tank is loaded by a copy of the divide-by-2 clock input (200 fF of MIM into two 40 um lvt gates a side). Each transient starts the tank from the operating point with `.ic v(tank_p)=0.9 v(tank_n)=0.6`, lets it settle for 1.8 ns, and takes the period over the next six rising crossings of the differential voltage.

The band table comes from 13 transients rather than 128. Because 1/f^2 follows the tank capacitance, we measure code 0 at both fine ends, each coarse bit alone at word 0 and code 63 at both ends, and fit y = y0 + S + a S^2 to the band tops, where S is the sum of the bits' weights. The small square term holds the few tenths of a percent by which the bits add up to more together than alone. The fine span is interpolated through codes 0, 32 and 63 by the same S. Codes 31 and 32 are measured outright, because the carry into the MSB is where binary weights fail, and code 31 also checks the fit. For example, at tt_27C_1v80 the fit missed code 31 by 0.016 %, against 0.2 % for a plain sum of the bits.

| Figure | Meaning |
|---|---|
| f_low_ghz, f_high_ghz | lowest and highest frequency over all bands |
| band_overlap_pct | least overlap of two adjacent bands, as a share of the wider band's fine range |
| band_fit_error_pct | largest miss of the fit at code 31, both fine ends |
| tune_coarse, tune_fine | code nearest 2.935 GHz, with the word interpolated linearly between the fine ends |
| kfine_khz | frequency change per fine LSB between words 192 and 320, negative because a larger word lowers the frequency |
| swing_v, power_mw, f_mid_ghz | differential peak-to-peak swing, vdda power and frequency at word 256 |
| swing_low_bias_v, swing_high_bias_v, power_high_bias_mw | the same with the bias cell's resistor scaled by 1.37 and 0.71, which moves its current to about 0.53 and 1.97 times |
| tail_corner_khz, bypass_corner_mhz | -3 dB corner from vbp to the tail gate, with bypass low and high (AC) |
| cpu_s | CPU seconds of the whole run |

The dco_start bench (benches/dco_start.sp, `make dco_start`) raises en at 0.5 ns with bypass high, prints the time the tail gate takes to come within 10 mV of vbp, and kicks the symmetric tank with 2 fF of charge at 500 ns. It prints the swing just before the kick, grow_ns (the time from the kick until the differential voltage first passes 0.2 V) and the swing over the last 5 ns of the run, 100 ns after the kick. It runs for several CPU minutes, so it is a make target and not part of the sign-off.

scripts/dco_tune.py runs benches/dco_tune.sp, the same circuit as the dco bench, with a corner's header and cell netlist for one coarse code and a list of fine words. It measures each frequency from the written waveform and picks the coarse code and fine word for a target frequency. Its netlist must hold `bias` besides the oscillator cells. For example:

```
python3 scripts/dco_tune.py --header H --netlist N --coarse 21 --fine 0 256 511 --target 2.935e9
```

The loop benches take the tuning curve through its `frequencies(corner, coarse, words)` function. In a hand run at tt_27C_1v80 on the dco bench's cell netlist it gave 2.93946 GHz at code 26 and word 256, the same as the dco bench's f_mid_ghz (2.9394), and picked word 310 for 2.935 GHz.

## Results

Measured by the dco bench (schematic, with estimated wire loads).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| f_low_ghz (row: at most 2.88) | 2.582 | 2.433 | 2.746 |
| f_high_ghz (row: at least 3.00) | 3.303 | 3.147 | 3.470 |
| band_overlap_pct (row: at least 30) | 72.8 | 66.2 | 75.9 |
| band_fit_error_pct | 0.016 | 0.058 | 0.028 |
| tune_coarse, tune_fine for 2.935 GHz | 26, 315 | 13, 309 | 43, 250 |
| kfine_khz | -83.5 | -85.9 | -83.3 |
| swing_v | 2.22 | 1.84 | 2.46 |
| power_mw | 9.69 | 7.37 | 10.93 |
| swing_low_bias_v | 1.80 | 1.64 | 1.92 |
| swing_high_bias_v | 2.39 | 1.91 | 2.85 |
| power_high_bias_mw | 11.1 | 8.0 | 14.7 |
| tail_corner_khz | 104 | 88 | 134 |
| bypass_corner_mhz | 85 | 56 | 150 |
| cpu_s | 135 | 138 | 168 |

The dco_start bench (schematic) gave these figures. At tt and ff the tank started on its own before the kick, from the 2 fF kick capacitor's own imbalance, so their swing is the one just before the kick. Those two runs ended 20 ns after the kick and the slow corner's 100 ns after it, where its swing is taken.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| gate_settle_ns | 140 | 212 | 93 |
| started before the kick | yes | no | yes |
| grow_ns, kick to 0.2 V | | 27.5 | |
| swing with bypass high (V) | 1.95 | 0.93 | 2.34 |
| swing_v of the dco bench, filter in (V) | 2.22 | 1.84 | 2.46 |
| cpu_s | 337 | 105 | 707 |

The oscillator starts at every corner, but with bypass high it holds a smaller swing than with the filter in place, and at the slow corner only half (0.93 V against 1.84 V). We have not found the cause yet. A likely one is the tank's second harmonic reaching vbp through the tail's gate capacitance once the resistor is shorted, which would disturb the bias cell. Nothing but the tail's own settling happens while bypass is high, because band search starts only after it opens, so this costs no function now. It must be understood before anything relies on the swing during the bypass.

Both band edges keep about 5 % of margin at their binding corner (f_high at ss_125C_1v71, f_low at ff_n40C_1v89). The coil's 3 % tolerance moves the frequency by about 1.5 %, and doc/coil-tolerance.md holds the runs. The tail corner follows res_high_po and stays inside the loop bandwidth at every corner. The oscillator starts from the kick and holds its swing at every corner with the filter in place, the least being 1.64 V at ss_125C_1v71 with the bias at 0.53 times.

The frequency also moves with the bias current, by about -18 MHz per nominal current at typical. A static error of this size is taken up by band search, but a slow drift of the bias current eats into the fine range, and the tail filter only removes what is faster than about 100 kHz.
