# LMS offsets wandering near integer channels

Near an integer the pointer does not visit the four phases in turn. On 2N = 60 - 2^-7 it rests on one phase for 128 edges and then steps to the next, and on 2N = 58 + 2^-12 it alternates between k and k + 2 for 4096 edges before the pair shifts by one. In the loop model with the fitted tt_27C_1v80 parameters the first LMS cut left 3.8 ps rms at the detector on 58 + 2^-12, and with 5 ps planted on phase 1 (the R5 run) it walked the offsets to (7, 91, 39) codes on 60 - 2^-7, leaving 29 ps on phase 2 and 15 ps rms.

We traced 16k cycles of 60 - 2^-7 in the nominal model. The offsets ran away while every decision on one phase came out early for whole dwells, with the error ramping by 0.1 to 0.2 ps a cycle. That was the offset loop and the bang-bang loop fighting, not a wrong pairing. The first cut moved the phase judged by (N - 1) steps and every other phase "in use" by one step the other way, with "in use" taken from the previous window of 256 decisions. During a dwell the decisions only say where the loop's own phase sits against that one edge, so nothing about the offsets can be learnt, yet every decision still moved the resting phase and the idle ones. The idle phases then came back with a step that the loop and the offsets again took up between them. The window-based set also lagged the pointer, so the handovers, which are the only decisions that carry offset information, were often skipped. On 58 + 2^-12 the offsets mostly held because the residue moves by only 1/16 of its range in a window, so the rule against trading a gain error for offsets kept them frozen at their start.

The fix weights the offset update by each phase's share of the recent decisions (a running mean over about 16). Every other phase moves by its share times the step, and the phase judged takes the sum, so the sum stays zero exactly. A phase that has been idle for about 50 decisions has a share of exactly zero and stops moving, so nothing moves during a dwell and the update concentrates in the handovers. The hold against gain-for-offset trades now also frees the offsets when all phases met in a window came with residues in the same eighth of the range, because a gain error then moves them alike. The offsets also hold on the first decision of a new F.

Model runs (model on schematic block fits at tt_27C_1v80), the LMS running from the ideal gain, 8192 cycles of settling, spurs over the bench's windows:

| Run | Before | After |
|---|---|---|
| 58 + 2^-12: rms at the detector, spur | 3.84 ps, -39.8 dBc | 0.40 ps, -47.2 dBc |
| 58 - 2^-12: rms, spur | 0.45 ps, -42.6 dBc | 0.39 ps, -48.5 dBc |
| 58 + 2^-7: rms, spur | 0.47 ps, -55.6 dBc | 0.48 ps, -51.6 dBc |
| 58 - 2^-7: rms, spur | 0.52 ps, -51.4 dBc | 0.49 ps, -47.9 dBc |
| R5 on 60 - 2^-7: residual, spur, rms | 29.1 ps, -36.3 dBc, 15.0 ps | 1.2 ps, -49.1 dBc, 0.49 ps |
| R5 on 58 + 2^-7: residual, spur | 0.41 ps, -53.0 dBc | 0.59 ps, -56.6 dBc |
| R4 with G forced 3 % high, 58 + 2^-7 and 58 + 2^-12 | -43.3, -31.2 dBc | -39.3, -37.7 dBc |
| R4 with G forced 1 % high, 58 + 2^-7 and 58 + 2^-12 | -46.8, -36.9 dBc | -49.1, -46.5 dBc |
| R3 (write 57.6 to 59.99): spur at lock and 10 us on | -54.9, -56.0 dBc | -50.7, -51.9 dBc |
| U5: lock, spur at lock, G moved on the integer channels | 1344 cycles, -78.3 dBc, 0 % | 1344 cycles, -78.5 dBc, 0 % |
| lms_cycles from the reset gain on 58.7 | 7379 | 7369 |

On 58 ± 2^-7 and in R3 the spur rose by 3 to 4 dB, which we take to be the offsets' own dither, now that the pair's difference adapts on every decision. It stays below the stretch goal. The LMS testbench gained the two near-integer channels, where the first cut ended 2 to 6 codes off and the fix stays within 2.5.
