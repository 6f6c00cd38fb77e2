# Ten-cycle run: the reference buffer remembers the direction of its first edge

To shorten the reset before the first count, we tried releasing the logic at 7.5 ns instead of 12 ns. The reference's first edge must come before the release, so a reference whose rise fell late in the period was started on a fall, half a period earlier. The prerun kept its reference starting on a rise at 2 ns. In that run at tt_27C_1v80 the first live error came out at 41.14 ps where 30 ps was asked.

The cause is the buffer's AC-coupled input. Both starts leave the source at its mean, but the first half period, high or low, leaves the coupling capacitor off by opposite amounts, and that offset decays over far more than the run. The buffer's delay from the source's rise to clk_ref was as follows (loop bench, schematic).

| Corner | Reference starts on | Delay at the 2nd rise | At the 3rd rise | Over the live cycles |
|---|---|---|---|---|
| tt_27C_1v80 | rise (prerun) | 173.53 ps | 176.75 ps | |
| tt_27C_1v80 | fall (live run) | 168.02 ps | 168.16 ps | 168.4 to 169.3 ps |
| ss_125C_1v71 | rise (prerun) | 214.83 ps | 214.73 ps | |
| ss_125C_1v71 | fall (live run) | 210.23 ps | 210.86 ps | 211.8 to 213.3 ps |

The reference was therefore placed about 8 ps early at typical. The live reference now starts on a rise again, as the prerun's does, and the release stays at 12 ns, which leaves a full period for that rise. The loop's rows were met in both runs with the falling start (10 good cycles, and 11.66 % and 11.91 % model agreement at tt and ss), because the model starts from the transistors' own first error.
