# Model: presets that never loaded under Verilator

The first model runs started with the fine bank at word 1 and the DTC at code 0, and the loop slipped by about 50 ps a cycle. The logic's reset acts on the falling edge of rstn, but Verilator starts every input at 0 (we build with `--x-initial 0`), so driving rstn low at the start gave no edge and no reset at all.

The logic driver now drives rstn high for one femtosecond step, then low, then high again, before it loads the presets. With that, a start on 2N = 58.7 with a 30 ps error crosses zero after 13 cycles and then runs at 0.9 ps rms (nominal parameters, LMS off, model). The loop tests check this start.
