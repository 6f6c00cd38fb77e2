# G through a relock, and the LMS step out of reset

The sequencer loaded GAIN_PRESET at the start of every acquisition unless gain_hold was set, relocks included. With the model's typical DTC the right G is 25,232 codes a reference period, while the reset preset is 40,000, so every relock threw away an LMS convergence of about 80 us and started it again from 58 % off. The sequencer now loads G at start-up and on a channel write with gain_hold low, and never on a relock, because G is held per reference period and stays right whatever made the loop relock.

The register block first reset lms_mu to 6. At that step the LMS moved G about 1,000 units every 1,024 cycles, so from the reset preset it needed about 60,000 cycles, and the first-lock case ended in FAILED when the 160-window bound ran out. The LMS is designed for mu = 3 (8 units a decision far from the right gain), which is now the reset value. From the reset preset G now settles within 0.6 % of its right value, and lock comes about 120 us after enable.
