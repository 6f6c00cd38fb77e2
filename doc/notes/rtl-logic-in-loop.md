# Logic in the loop

The logic that acts during a loop run is `pll_top` with four blocks under it. The divider control (`frac_accumulator`) runs on the feedback clock fb, and the loop filter, the fine modulator and the lock detector run on the falling edge of clk_ref. Until the sequencer exists, `pll_top` also holds a minimal gear control: the high gear until lock is asserted, then the normal gear, unless `gear_mode[1]` fixes the gear (`gear_mode[0]` = 1 picks the high one). `dco_en` and `div_rstn` simply follow `rstn`, and `coarse` follows `coarse_code`.

## Ports of pll_top

| Port | Dir | Bits | Meaning and unit |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, the ref-domain logic uses its falling edge |
| fb | in | 1 | feedback clock from phase_select, rising edge ends a count |
| early, late | in | 1 each | detector decision, sampled on the falling edge of clk_ref without a synchroniser |
| rstn | in | 1 | active-low reset, asynchronous assertion loads every preset |
| channel_int | in | 6 | I, 57 to 60 |
| channel_frac | in | 20 | F in units of 2^-20 |
| channel_recip | in | 18 | 1 / (I + F) in units of 2^-23 |
| dtc_gain | in | 18 | G in units of 1/4 code per reference period |
| dtc_pedestal | in | 10 | p in codes |
| dtc_offset1..3 | in | 8 each | o1..o3 in codes, two's complement |
| coarse_code | in | 6 | coarse bank code, passed to `coarse` |
| kp_high, ki_high, kp_normal, ki_normal | in | 24 each | gains in units of 2^-16 fine LSB per decision |
| fine_preset | in | 25 | fine word (9-bit integer, 16-bit fraction) in units of 2^-16 LSB |
| acc_preset | in | 20 | accumulator value of the preset edge, units of 2^-20 |
| ptr_preset | in | 2 | phase of the preset edge |
| freeze | in | 1 | holds the fine word and the modulator outputs |
| gear_mode | in | 2 | 00 or 01 automatic, 10 normal, 11 high |
| dco_en, div_rstn | out | 1 each | follow rstn |
| modulus | out | 1 | 1 asks for 15 divide-by-2 cycles in the running count |
| ptr | out | 2 | phase of the next feedback edge |
| dtc_code | out | 10 | DTC code for the next feedback edge |
| coarse | out | 6 | coarse bank |
| fine_therm | out | 31 | whole 16-LSB segments, thermometer |
| fine_bin | out | 4 | fine word integer mod 16 |
| fine_dither | out | 3 | 0 to 3 dither units, thermometer |
| lock | out | 1 | lock flag |

The bank word is `16 * ones(fine_therm) + fine_bin + ones(fine_dither) - 1` LSB, because the modulator output of -1 to +2 is sent as 0 to 3 units.

## Divider control and its pipeline

The accumulator runs one count ahead. Write edge n for the feedback edge that ends count n, with M_n = I + c_n half periods, and r_n for the accumulator value after the update that produced c_n. Edge n is early by exactly r_n half periods, so its code is `p + G r_n / (I + F) + o_k` with k the phase of edge n.

| Register | Holds after fb edge n |
|---|---|
| acc, carry | r_(n+2), c_(n+2) |
| modulus, ptr (outputs) | P_(n+1) and k_(n+1) for count n+1 |
| code_next | code of edge n+1 |
| dtc_code (output, falling edge of fb) | code of edge n+1, from the falling edge after edge n |

So r_n is produced at edge n-2, multiplied during the whole fb period from edge n-2 to edge n-1, registered at edge n-1, passed to the DTC at the falling edge after edge n-1, and applied to edge n. The code never changes on the rising edge of fb.

The code uses the top 14 bits of the residue and G / (I + F) with 8 fraction bits, and is rounded to the nearest code and saturated to 0 to 1023. The frac_accumulator testbench holds it within one code of the exact value.

## Reset and presets

Reset loads the state that follows a preset feedback edge (edge 0) whose accumulator value is `acc_preset` and whose phase is `ptr_preset`. The outputs in reset are therefore those for count 1: for example, with I = 58, F = 0.7 and both presets 0, r_1 = 0.7 and k_1 = 2, so reset gives `ptr` = 2, `modulus` = 0 and, with G = 160000 (40000 codes a period) and p = 40, `dtc_code` = 517. The first rising edge of fb after reset is edge 1. The loop filter loads `fine_preset`, the modulator starts empty, and `lock` is low.

Every preset load is a function of the inputs alone, so the DTC code of edge 1 has its own multiplier. A bench that starts a transistor run in lock must set `acc_preset` and `ptr_preset` to match the edge that the counter's reset state stands for.

## Loop filter, modulator and lock

An early decision means the feedback edge came first and the DCO is fast, so the word rises by kp + ki (the integrator by ki). A late decision lowers it, and no decision or both give the integrator alone. The integrator and the word are clamped to 0 and 511 + 65535/65536. The modulator is a MASH 1-1 on the 16-bit fraction and takes the filter's next word, so the bank changes on the same clk_ref edge as the filter.

Lock is asserted after a 256-cycle window whose early count is within 32 of 128, and dropped after a window more than 64 from 128, or at once when the fine word sits at either clamp.

## d_cosim wrapper

`tb/pll_top_cosim.sv` takes `din[4:0]` (rstn, late, early, fb, clk_ref from bit 4 down) and gives the 60 output bits of the port table in two ports, `dout_high[59:32]` then `dout_low[31:0]`, because the d_cosim shims handle at most 32 bits a port. A netlist lists the nodes from dout59 down to dout0, exactly as for one vector. Unknown bits are sent as 0. Reset is also pulsed inside the wrapper from 1 ps to 2 ps, so presets load even when a bench starts with rstn high.

| Parameter | Unit | Default |
|---|---|---|
| CHANNEL_INT | integer I | 58 |
| CHANNEL_FRAC | 2^-20 | 734003 (0.7) |
| CHANNEL_RECIP | 2^-23, computed from I and F unless set | 142906 |
| DTC_GAIN | 1/4 code per reference period | 160000 |
| DTC_PEDESTAL | code | 40 |
| DTC_OFFSET1, DTC_OFFSET2, DTC_OFFSET3 | code, signed | 0 |
| COARSE_CODE | code | 32 |
| KP_HIGH, KI_HIGH | 2^-16 LSB | 589824 (9 LSB), 4096 |
| KP_NORMAL, KI_NORMAL | 2^-16 LSB | 16384, 256 |
| FINE_PRESET | 2^-16 LSB | 16777216 (256 LSB) |
| ACC_PRESET | 2^-20 | 0 |
| PTR_PRESET | phase | 0 |
| FREEZE | 0 or 1 | 0 |
| FREEZE_CYCLES | reference cycles after reset with freeze held | 0 |
| GEAR_MODE | as gear_mode | 0 |

Build it for d_cosim from the repository root:

```
iverilog -g2012 -s pll_top_cosim -Ppll_top_cosim.CHANNEL_FRAC=8192 -o build/rtl/pll_top_cosim.vvp \
    tb/pll_top_cosim.sv rtl/frac_accumulator.sv rtl/loop_filter.sv rtl/fine_sdm.sv rtl/lock_detect.sv rtl/pll_top.sv
```

and load it with `.model logic d_cosim simulation="ivlng" sim_args=["build/rtl/pll_top_cosim.vvp"] delay=1p`. Drive clocks through an adc_bridge with `in_low` equal to `in_high`, because a band gives the logic an extra edge through the unknown state.

## Smoke test

`tb/cosim_smoke.sp` runs 40 ns with early held high and prints the outputs at four times. The expected figures with the default parameters are:

| Time | ptr | modulus | dtc_code | bank word | lock |
|---|---|---|---|---|---|
| 2 ns, reset state | 2 | 0 | 517 | 256 | 0 |
| 5 ns, after fb edge 1 | 1 | 1 | 517 | 256 | 0 |
| 9 ns, after the fb falling edge | 1 | 1 | 313 | 265 | 0 |
| 36 ns | 1 | 1 | 585 | 266 | 0 |
