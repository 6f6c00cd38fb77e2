# Model: presets that never loaded under Verilator

The first model runs started with the fine bank at word 1 and the DTC at code 0, and the loop slipped by about 50 ps a cycle. The logic's reset acts on the falling edge of rstn, but Verilator starts every input at 0 (we build with `--x-initial 0`), so driving rstn low at the start gave no edge and no reset at all.

The logic driver now drives rstn high for one femtosecond step, then low, then high again, before it loads the presets. With that, the start in lock on 2N = 58.7 from a 30 ps error settles to under 1 ps rms within about 20 cycles (tests/test_model_loop.py).
