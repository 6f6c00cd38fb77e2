# Settling run: end time read with six digits

The settling run at ss_125C_1v71 of the sign-off run set its lock flag at 7.6872 us and stopped 256 reference cycles later, as planned, and then failed its own check with "holds only 2.560 us to the end, 2.560 us needed". The end time comes from `echo run_end = $&run_end`, and the stop time from `stop when time > $&hold_end`. ngspice substitutes both vectors with six significant digits, so at 10 us they are rounded to 100 ps, and the rounded end (10.2472 us) fell 22 fs short of the interpolated lock edge plus 2.56 us. At typical the rounding happened to fall the other way.

The run now goes on for one more reference period after the hold (257 cycles after the first rise of the flag), so the end that the script reads always lies past the whole hold. The check itself is unchanged and still needs the flag high for 256 cycles.

A rerun of the mended bench at ss_125C_1v71, alone on a machine shared with other jobs, ran past the bench's 40-minute limit (33 CPU minutes of ngspice by then), because the run needs about 1,030 cycles at 2 CPU seconds each at that corner. The bench's limit is now 60 minutes. The mended run at ss_125C_1v71 (settle bench, schematic, the deck that keeps only its read vectors) then finished in 41 minutes on a shared machine. The flag rose at 7.6872 us and held to the end of 1,026 cycles, with residual_ps 0.845, and the run took 2367 CPU seconds, 2064 ms a cycle.
