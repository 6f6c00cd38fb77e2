# Logic in the loop

The logic that acts during a loop run is `pll_top` with five blocks under it. The divider control (`frac_accumulator`) runs on the feedback clock fb, and the loop filter, the fine modulator, the LMS (`lms_dtc`) and the lock detector run on the falling edge of clk_ref. In the product, `pll_digital` holds `pll_top` beside the register block, the sequencer and band search. `pll_top` keeps a minimal gear control of its own: the high gear until lock is asserted, then the normal gear, unless `gear_mode[1]` fixes the gear (`gear_mode[0]` = 1 picks the high one). `dco_en` and `div_rstn` simply follow `rstn`, and `coarse` follows `coarse_code`.

## Ports of pll_top

| Port | Dir | Bits | Meaning and unit |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, the ref-domain logic uses its falling edge |
| fb | in | 1 | feedback clock from phase_select, rising edge ends a count |
| early, late | in | 1 each | detector decision, sampled on the falling edge of clk_ref without a synchroniser |
| rstn | in | 1 | active-low reset to constants, asserted asynchronously |
| channel_int | in | 6 | I, 57 to 60 |
| channel_frac | in | 20 | F in units of 2^-20 |
| channel_recip | in | 18 | 1 / (I + F) in units of 2^-23 |
| dtc_pedestal | in | 10 | p in codes |
| coarse_code | in | 6 | coarse bank code, passed to `coarse` |
| kp_high, ki_high, kp_normal, ki_normal | in | 24 each | gains in units of 2^-16 fine LSB per decision |
| fine_preset | in | 25 | fine word (9-bit integer, 16-bit fraction) in units of 2^-16 LSB |
| preset_load | in | 1 | ref domain: the next falling clk_ref edge loads the loop filter and the bank from fine_preset, empties the modulator and restarts the lock windows |
| acc_preset | in | 20 | accumulator value of the preset edge, units of 2^-20 |
| ptr_preset | in | 2 | phase of the preset edge |
| fb_preset_load | in | 1 | a rising fb edge while it is high is taken as the preset edge |
| gain_preset | in | 18 | G to load, units of 1/4 code per reference period |
| gain_load | in | 1 | ref domain: the next falling clk_ref edge loads G from gain_preset |
| freeze | in | 1 | holds the fine word and the modulator outputs |
| gear_mode | in | 2 | 00 or 01 automatic, 10 normal, 11 high |
| lms_enable | in | 1 | lets the LMS adapt while balance_ok is high |
| lms_calibrating | in | 1 | lets G adapt without balance_ok and with twice its step; the sequencer sets it until the first lock after G is loaded from GAIN_PRESET, and the model ties it low |
| lms_mu | in | 4 | LMS step as a shift |
| dco_en, div_rstn | out | 1 each | follow rstn |
| modulus | out | 1 | 1 asks for 15 divide-by-2 cycles in the running count |
| ptr | out | 2 | phase of the next feedback edge |
| dtc_code | out | 10 | DTC code for the next feedback edge |
| coarse | out | 6 | coarse bank |
| fine_therm | out | 31 | whole 16-LSB segments, thermometer |
| fine_bin | out | 4 | fine word integer mod 16 |
| fine_dither | out | 3 | 0 to 3 dither units, thermometer |
| lock | out | 1 | lock flag, balance_ok and corr_ok both high and the fine word off its ends |
| balance_ok | out | 1 | early decisions within 32 of 128 in a 256-cycle window (set), cleared beyond 64 |
| corr_ok | out | 1 | sum of s (r - 1/2) over the window within 1/16 a decision (set), cleared beyond 1/8 |
| dtc_gain | out | 18 | G, units of 1/4 code per reference period |
| dtc_offset1..3 | out | 8 each | o1..o3 in codes, two's complement |
| fine_word | out | 25 | loop filter's word, units of 2^-16 LSB |

The bank word is `16 * ones(fine_therm) + fine_bin + ones(fine_dither) - 1` LSB, because the modulator output of -1 to +2 is sent as 0 to 3 units. The sequencer relocks when `balance_ok` falls or the fine word sits at an end of its range, never on `corr_ok` alone.

## Divider control and its pipeline

The accumulator runs one count ahead. Write edge n for the feedback edge that ends count n, with M_n = I + c_n half periods, and r_n for the accumulator value after the update that produced c_n. Edge n is early by exactly r_n half periods, so its code is `p + G r_n / (I + F) + o_k` with k the phase of edge n.

| Register | Holds after fb edge n |
|---|---|
| acc, carry | r_(n+2), c_(n+2) |
| modulus, ptr (outputs) | P_(n+1) and k_(n+1) for count n+1 |
| code_next | code of edge n+1 |
| dtc_code (output, falling edge of fb) | code of edge n+1, from the falling edge after edge n |

So r_n is produced at edge n-2, multiplied during the whole fb period from edge n-2 to edge n-1, registered at edge n-1, passed to the DTC at the falling edge after edge n-1, and applied to edge n. The code never changes on the rising edge of fb. Edge n also registers r_n and k_n as `edge_residue` and `edge_phase`, which the LMS and the lock detector read with the decision on edge n at the next falling edge of clk_ref.

The code uses the top 14 bits of the residue and G / (I + F) with 8 fraction bits (`gain_half`). `gain_half` is formed on the reference side and taken into the fb domain on each rising edge of fb, together with the three offsets. The code is rounded to the nearest code and saturated to 0 to 1023. The frac_accumulator testbench holds it within one code of the exact value.

## Reset and presets

Reset gives constants only: the accumulator, pointer, modulus and DTC code at 0, the fine word at 256 LSB, G and the offsets at 0, and every flag low. The presets then load synchronously. `gain_load` and `preset_load` act on falling edges of clk_ref. `gain_half` follows G one falling edge later, so `fb_preset_load` must be asserted over a rising fb edge at least two falling clk_ref edges after `gain_load`. That edge is taken as edge 0, whose accumulator value is `acc_preset` and whose phase is `ptr_preset`, and it loads the state for count 1. The falling edge of fb after it gives the DTC the code of edge 1. For example, with I = 58, F = 0.7 and both presets 0, r_1 = 0.7 and k_1 = 2, so the preset edge gives `ptr` = 2, `modulus` = 0 and, with G = 160000 (40000 codes a period) and p = 40, `dtc_code` = 517. The first rising edge of fb after `fb_preset_load` falls is edge 1. A load held over several edges loads the same state each time.

The preset edge computes its code from `gain_half` and the offsets on the reference side, which hold still while the load is asserted, through the same multiplier as normal edges. A bench that starts a transistor run in lock must set `acc_preset` and `ptr_preset` to match the edge that the counter's reset state stands for.

## Loop filter, modulator and lock

An early decision means the feedback edge came first and the DCO is fast, so the word rises by kp + ki (the integrator by ki). A late decision lowers it, and no decision or both give the integrator alone. The integrator and the word are clamped to 0 and 511 + 65535/65536. The modulator is a MASH 1-1 on the 16-bit fraction and takes the filter's next word, so the bank changes on the same clk_ref edge as the filter.

Lock is asserted at the end of a 256-cycle window once `balance_ok` and `corr_ok` are both high, and dropped at the end of a window where either is low, or at once when the fine word sits at either clamp. The LMS and the correlation test are described in the LMS note.

## d_cosim wrapper

`tb/pll_top_cosim.sv` takes `din[4:0]` (rstn, late, early, fb, clk_ref from bit 4 down) and gives the 60 output bits of the first port table rows (dco_en to lock) in two ports, `dout_high[59:32]` then `dout_low[31:0]`, because the d_cosim shims handle at most 32 bits a port. A netlist lists the nodes from dout59 down to dout0, exactly as for one vector. Unknown bits are sent as 0.

The wrapper runs its own start-up in the first 10 ps, one step a picosecond. It resets the core at 1 ps, then drives two falling clk_ref edges and one fb pulse of its own with all three loads asserted, and hands the core the bench's clocks at 9 ps. From 10 ps the loads follow the bench's reset (`din[4]` low), and `dco_en` and `div_rstn` are also held low by it. So the outputs in the bench's reset, and the state at its release, are the preset state, as they were when the core loaded its presets in reset. Any clock edge that reaches the core while the loads are held loads the same state again. In the loop bench's prerun (tt_27C_1v80) the Icarus shim reported one time reversal, at 7 ps during this start-up, where ngspice took back a step of 0.2 ps. It only moves the first output events by that much, 12 ns before the bench releases its reset. The ten-cycle run with this wrapper gave good_cycles = 10, a start error of 15.3 ps and 26.05 mW (loop bench, tt_27C_1v80, schematic), the same as with the old asynchronous presets.

| Parameter | Unit | Default |
|---|---|---|
| CHANNEL_INT | integer I | 58 |
| CHANNEL_FRAC | 2^-20 | 734003 (0.7) |
| CHANNEL_RECIP | 2^-23, computed from I and F unless set | 142906 |
| DTC_GAIN | 1/4 code per reference period, loaded as gain_preset | 160000 |
| DTC_PEDESTAL | code | 53 |
| DTC_OFFSET1, DTC_OFFSET2, DTC_OFFSET3 | code, must be 0 (elaboration fails otherwise), because the offsets reset to zero | 0 |
| COARSE_CODE | code | 32 |
| KP_HIGH, KI_HIGH | 2^-16 LSB | 589824 (9 LSB), 4096 |
| KP_NORMAL, KI_NORMAL | 2^-16 LSB | 16384, 256 |
| FINE_PRESET | 2^-16 LSB | 16777216 (256 LSB) |
| ACC_PRESET | 2^-20 | 0 |
| PTR_PRESET | phase | 0 |
| FREEZE | 0 or 1 | 0 |
| FREEZE_CYCLES | reference cycles after the bench's reset with freeze held | 0 |
| GEAR_MODE | as gear_mode | 0 |
| LMS_ENABLE | 0 keeps the LMS off, so G stays at DTC_GAIN and the offsets at 0 | 0 |
| LMS_MU | as lms_mu | 4 |

`tb/settle_top.sv` passes LMS_ENABLE and LMS_MU through with the same defaults.

Build it for d_cosim from the repository root:

```
iverilog -g2012 -s pll_top_cosim -Ppll_top_cosim.CHANNEL_FRAC=8192 -o build/rtl/pll_top_cosim.vvp \
    tb/pll_top_cosim.sv rtl/frac_accumulator.sv rtl/loop_filter.sv rtl/fine_sdm.sv rtl/lms_dtc.sv \
    rtl/lock_detect.sv rtl/pll_top.sv
```

and load it with `.model logic d_cosim simulation="ivlng" sim_args=["build/rtl/pll_top_cosim.vvp"] delay=1p`. Drive clocks through an adc_bridge with `in_low` equal to `in_high`, because a band gives the logic an extra edge through the unknown state.

## Smoke test

`tb/cosim_smoke.sp` runs 40 ns with early held high and prints the outputs at four times. The expected figures with the default parameters are below, and the wrapper with synchronous presets gives exactly these (ngspice with ivlng, logic only).

| Time | ptr | modulus | dtc_code | bank word | lock |
|---|---|---|---|---|---|
| 2 ns, reset state | 2 | 0 | 517 | 256 | 0 |
| 5 ns, after fb edge 1 | 1 | 1 | 517 | 256 | 0 |
| 9 ns, after the fb falling edge | 1 | 1 | 313 | 265 | 0 |
| 36 ns | 1 | 1 | 585 | 266 | 0 |
