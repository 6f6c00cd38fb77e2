# Bring-up code

The bring-up code in `sw/bringup.c` starts the synthesizer, writes a channel and waits for lock. It is plain C that builds as C99 with gcc and as C++ with g++, and it touches the register block only through two callbacks that the caller gives it, `read32(address)` and `write32(address, data)`, plus an optional `wait_us(microseconds)` that is called between two polls of STATUS. Every wait in the code is a count of STATUS reads, so a call always returns, whatever the hardware does. The registers and the start-up sequence it drives are described in Registers and start-up.

The library is built with `make -f sw/Makefile`, which puts `libbringup.so` in `build/sw`, or in the folder given as `BUILD=...`. It is compiled with g++ at `-O2` for the generic x86-64 target, with no host-specific tuning.

## Sequence

`bringup_power_up` runs the whole sequence from any state of the loop:

1. Check the channel (57.0 to 60.0) and, when the gain is held, that it fits GAIN_PRESET. Nothing is written if either check fails.
2. Write CONTROL with enable clear and the LMS settings, which turns the loop off and clears cal_fail, and wait until STATUS shows OFF.
3. In gain-hold mode, write the held gain to GAIN_PRESET.
4. Write CHANNEL, read STATUS back for channel_error, and wait until busy clears.
5. Write CONTROL with enable set. In gain-hold mode, wait until the sequencer has reached BAND and then set gain_hold.
6. Poll STATUS until the band search and fine search are done (state PHASE or later), then until the lock bit is set.

Steps 5 and 6 share one count of polls. The sequencer ending in FAILED, or cal_fail set, stops the polls at once.

Note that the sequencer loads GAIN_PRESET into G at start-up only while gain_hold is clear. With gain_hold set from the start, G would keep whatever it held before (0 after a reset), and the LMS would end in FAILED on the clamp. This is why the code enables with gain_hold clear and sets it once the load is past RESTART. From then on a channel write keeps the present G.

STATUS is a snapshot a few reference cycles old. After a channel write to a running loop, `bringup_set_channel` therefore waits until STATUS shows the acquisition restarted (RESTART or BAND), so that a later lock poll can't take the old LOCKED state for a new lock.

## API

| Function | What it does |
|---|---|
| `bringup_init(device, bus)` | binds the callbacks, CONTROL shadow at its reset value 0x18, poll interval 1 us |
| `bringup_channel_word(two_n, &word)` | register word of a channel, for example 58.7 gives 0x03AB3333 |
| `bringup_power_up(device, config, &status)` | the whole sequence above |
| `bringup_reset(device)` | clears enable and gain_hold, waits for OFF |
| `bringup_set_lms(device, enable, mu)` | lms_enable and lms_mu in CONTROL |
| `bringup_hold_gain(device, gain)` | writes GAIN_PRESET and holds G across channel writes |
| `bringup_release_gain(device)` | clears gain_hold |
| `bringup_set_channel(device, two_n)` | checks, writes CHANNEL, reads channel_error, waits for the write to arrive |
| `bringup_set_channel_word(device, word)` | the same from a register word |
| `bringup_enable(device, polls)` | sets enable, with the gain-hold handling of step 5 |
| `bringup_wait_search(device, polls, &status)` | polls until band and fine search are done |
| `bringup_wait_lock(device, polls, &status)` | polls until the lock bit is set |
| `bringup_read_status(device, &status)` | STATUS decoded into lock, cal_fail, balance_ok, corr_ok, channel_error, busy, state and band |
| `bringup_read_gain(device, &gain)` | the live G, in quarter codes a reference period |
| `bringup_error_string(code)` | the text of an error code |

`struct bringup_config` holds the channel `two_n`, `lms_enable`, `lms_mu`, `hold_gain`, the held `gain` and `polls`. Every function but `bringup_error_string` returns one of the codes below.

| Code | Name | Meaning |
|---|---|---|
| 0 | BRINGUP_OK | done |
| 1 | BRINGUP_ERROR_BUS | no read32 or write32 callback |
| 2 | BRINGUP_ERROR_CHANNEL_RANGE | channel outside 57.0 to 60.0, refused before any register access |
| 3 | BRINGUP_ERROR_CHANNEL_REFUSED | the register block set channel_error after the write |
| 4 | BRINGUP_ERROR_GAIN_RANGE | held gain of 2^18 or more, nothing written |
| 5 | BRINGUP_ERROR_BUSY | a write did not reach the reference domain within 256 STATUS reads |
| 6 | BRINGUP_ERROR_SEARCH_FAILED | band search or acquisition failed: cal_fail set or the sequencer in FAILED |
| 7 | BRINGUP_ERROR_SEARCH_TIMEOUT | band search not done within the poll count (`bringup_wait_search`, `bringup_enable`) |
| 8 | BRINGUP_ERROR_LOCK_TIMEOUT | no lock within the poll count |
| 9 | BRINGUP_ERROR_ARGUMENT | a missing pointer or lms_mu above 15 |

## Example

A PHY that has already converged G once and keeps it brings the loop up on 2N = 58.7 like this:

```c
struct bringup device;
struct bringup_bus bus = {board, board_read32, board_write32, board_wait_us};
struct bringup_config config = {58.7, 1, 3, 1, held_gain, 1000};
struct bringup_status status;

bringup_init(&device, &bus);
int error = bringup_power_up(&device, &config, &status);
if (error != BRINGUP_OK)
    printf("bring-up: %s (state %u, band %u)\n", bringup_error_string(error), status.state, status.band);
```

With a 1 us wait a poll, 1000 polls give up after about 1 ms. A later channel change is `bringup_set_channel` followed by `bringup_wait_search` and `bringup_wait_lock`.

## Testbench

In simulation the callbacks are Python. `tb/cocotb/bringup_shim.py` loads the library with ctypes and turns each `read32` and `write32` into an APB transfer of `LoopEnv`, the environment that runs `pll_digital` in the model's edge-by-edge loop (Closed-loop logic cases). The C code blocks, so it runs in a thread started by cocotb's `bridge`, and each callback waits for its transfer through `resume`. The simulation stands still while the C code runs between two accesses. Every access is logged with the simulation time at which it completed.

`tests/test_bringup.py` builds the library and drives it with a fake register block: the writes for 58.7 in order, channels of 56.99 and 60.01 refused with no access at all, FAILED and cal_fail reported as a failed search, and a lock poll that ends after exactly its count.

## Lock time cases

The model bench runs the bring-up cases (`scripts/bringup_cases.py`) after its own model cases, on the parameters it has just fitted at its corner, so lock_time_us is a figure of the model bench. They run `tb/cocotb/test_bringup.py` under Icarus, in the run folder's `bringup` folder, which also holds `lock_trace.csv`.

The LMS first converges G once on 2N = 58.7 from the reset GAIN_PRESET, through the C code with gain_hold clear. G is the mean of 16 reads of GAIN after lock. Every run after that starts from a power-on reset of `pll_digital`, and the C code brings the loop up with that G held. The lock time runs from the end of the C code's write to CHANNEL to the rise of the lock pin that then holds for 1024 reference cycles. It therefore includes the bias and DCO start (3 us) as well as the band search. The runs are:

- three ordinary channels, 57.6, 58.7 and 59.3,
- six channels midway between the centres of adjacent bands on the fitted curve, spread over 2.88 to 3.00 GHz, where band rounding leaves the most to the fine word,
- the start phase swept over the reference period on the highest midway channel and on 58.7. The divider's first count is made longer by k/8 of 10 ns (k = 1 to 7), in whole DCO half periods, so the first feedback edge lands across the whole period. The detector samples the delayed feedback as a level.

Every run has its own fixed seed for the DCO's start phase and the detector's metastable draws. A run that does not lock within 1000 polls, or whose flag does not hold, makes the model bench print the failure, leave out lock_time_us and exit non-zero.

The cases then run the C code's three error paths once each: 56.5 and 60.5 through `bringup_power_up` and `bringup_set_channel` (CHANNEL_RANGE with no register access), a DCO that never starts (SEARCH_FAILED once the sequencer gives up after four acquisitions), and a lock poll of 5 (LOCK_TIMEOUT after exactly 5 STATUS reads). A wrong error code on any of them also makes the model bench exit non-zero.

## Calibration from the reset gain

The cases also bring the loop up through `bringup_power_up` from the reset GAIN_PRESET with gain_hold clear, as the datasheet's bring-up does, on 2N = 58 + 2^-7, 60 - 2^-7 and 59 - 2^-9, whose residues move slowly. Each run reads G every reference cycle from the C code's enable to 40,000 cycles after it. The model bench counts the cycles from the enable until G stays within 3 % of its right value, and takes the mean of the last 4096 cycles as the gain error, in lms_cycles and dtc_gain_error_pct beside its own LMS runs. A run that does not lock, or whose flag falls again, counts as never settled.

In the single-corner runs of the model bench at 9cbddc8 (model on the block fits, DTC extracted), every run locked and held, and the clean-clone run of f8728f2 gave the same figures:

| 2N | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| 58 + 2^-7 | 9,374 cycles, +0.43 %, lock at 13,738 | 14,276, -0.38 %, 18,858 | 4,649, +0.64 %, 8,618 |
| 60 - 2^-7 | 9,593, -0.06 %, 14,249 | 15,023, -0.02 %, 18,089 | 4,652, -0.85 %, 8,617 |
| 59 - 2^-9 | 11,057, +0.07 %, 13,481 | 20,794, +0.13 %, 24,233 | 5,938, -0.84 %, 8,617 |

The lock comes after G is within 3 % except at ff_n40C_1v89, where the reset value is within 4 % of the right G. The sequence of states is the same in every run: NORMAL from about 4,300 to 4,500 cycles after the enable, then LOCKED, with no relock.

| Figure | Meaning |
|---|---|
| lock_time_us | worst lock time over every run, from the write to CHANNEL |
| lock_runs | runs that locked and held |
| bringup_error_paths | error paths, of 3, that returned the right code |
| fit_cpu_s, run_cpu_s, cpu_s | CPU seconds of the fits, of the build and simulation, and of the whole bench |

## Results

The figures come from single-corner runs of the bench (`signoff sim signoff/plumb_edge.toml bringup --corner C`), with the model on the block fits at that corner (the blocks as schematic and the DTC from its merged extraction, as in the model bench). At tt_27C_1v80: the LMS took G from the reset preset to 91227 quarter codes, 0.18 % above the ideal of 91059 on the fitted DTC curve, and the first lock came 131.96 us after power-on. With that G held:

| 2N | Kind | Band | Lock time (us) | Settled fine word |
|---|---|---|---|---|
| 57.6000 | ordinary | 31 | 48.01 | 310 |
| 58.7000 | ordinary | 26 | 50.56 | 308 |
| 59.3000 | ordinary | 24 | 50.56 | 211 |
| 59.9938 | midway | 21 | 50.56 | 190 |
| 59.5552 | midway | 22 | 50.56 | 321 |
| 59.1166 | midway | 25 | 45.44 | 190 |
| 58.6780 | midway | 27 | 50.56 | 190 |
| 58.2394 | midway | 28 | 48.00 | 322 |
| 57.8008 | midway | 30 | 48.00 | 321 |

Lock time (us) against the start phase:

| First feedback edge late by (ns) | 0 | 1.25 | 2.5 | 3.75 | 5 | 6.25 | 7.5 | 8.75 |
|---|---|---|---|---|---|---|---|---|
| 2N = 59.9938 | 50.56 | 42.88 | 40.32 | 32.64 | 37.76 | 42.88 | 45.44 | 50.56 |
| 2N = 58.7 | 50.56 | 42.88 | 40.32 | 32.64 | 37.76 | 45.44 | 48.00 | 53.12 |

The worst, lock_time_us = 53.12, comes from 58.7 with the first feedback edge 8.75 ns late, within the specification's 60 us. All 23 runs locked and held, and the three error paths returned the right codes. Lock times fall on the lock detector's windows of 256 cycles (2.56 us), which is why so many are equal. On 59.9938 the start phase moves the search between bands 20 and 21, and both lock.

The other corners give the same worst figure, because it falls on the same window. The clean-clone run of .ci/run at b5336f1 gave 53.12 us at all three corners as well.

| Corner | Bands used | G held (quarter codes, ideal) | Worst lock time (us) | Worst run | CPU (s), fits and runs |
|---|---|---|---|---|---|
| tt_27C_1v80 | 20 to 31 | 91227 (91059) | 53.12 | 58.7, 8.75 ns late | 244.8 and 47.9 |
| ss_125C_1v71 | 8 to 18 | 50666 (50692) | 53.12 | 59.9324, 8.75 ns late | 271.2 and 47.6 |
| ff_n40C_1v89 | 37 to 49 | 166997 (166675) | 53.12 | 59.9029, 8.75 ns late | 288.3 and 46.0 |

The fits run in six processes side by side (the DCO curve with its pushing, the detector, each of the three phase samples and the DTC curve), so the bench takes a little over two minutes of wall time at each corner on an idle machine.

## Known issues

A DCO held 100 MHz above its highest band ends in LOCKED with no error from the C code, because nothing checks the frequency after the searches (Lock flag with the DCO out of reach). The bench prints this case as a note line and it gates nothing.
