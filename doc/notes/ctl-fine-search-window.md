# Fine search resolution

The first fine search summed four 64-cycle windows for each of its lower bits, because one window gives only 3.125 MHz a count and the 11-bit counter would overflow a longer window. Against the LC tuning curve in tb_band_search, 7 of 63 channels ended more than 1.5 MHz from their target (worst 2.5 MHz), and a whole search took 14.4 us. Windows that follow each other with a gap do not share their quantization error, so four of them average it down only by about two, and on channels where the phase of the count repeats from window to window they don't average it at all.

The fix takes one long window a step and compares the count with the target modulo 2048. The counter simply wraps, and the difference is right while the DCO is within 1024 counts of its target, which the band search guarantees by a wide margin (a fine range of four coarse steps is under 20 counts at 128 cycles). With 128-cycle windows on bits 8 to 3 the worst channel now ends 1.56 MHz from its target and a whole search takes 13.9 us. A 256-cycle window would halve the error again for another 7.9 us of lock time.

The band rounding had the same limit. It compared the mean of two 64-cycle counts with the target, and each count can be a whole count off, so the pick could be up to two counts (6.25 MHz) worse than the nearest band. On the model's typical tuning curve one of 200 channels from 2.88 to 3.00 GHz ended 3.46 MHz worse than the nearest band. The two neighbours are now measured over 128 cycles each, with their errors taken modulo 2048 like the fine search, and the upper code is kept when the errors sum above zero. The worst channel of the 200 is now 1.2 MHz from the nearest band, for 1.3 us more search.
