# LMS offsets taking up a gain error

In the first LMS cut the offsets adapted on every channel with more than one phase in use. In the LMS testbench, G was converged on 2N = 58.7, set 10 % low, and the channel changed to 2N = 58.6667. Within one window the offsets moved by 7 to 14 codes and G stayed 9.7 % low. On that channel each phase comes with a single residue (phase 0 with 0, phase 2 with 2/3, phase 1 with 1/3), so a set of offsets can stand in for a gain error, and the faster offset steps took it up first.

The fix holds the offsets through a window in which no phase met residues in more than one eighth of their range, and a change of F starts a fresh window with the offsets held. On 2N = 58.6667 the offsets learnt on the earlier channel now stay exactly, and G comes within 3 % after 794 decisions and ends 0.55 % off (LMS testbench, RTL and behavioural model). An earlier version of the rule asked that every phase met a spread of residues, which also held the offsets on 2N = 59.3333, where phases 1 and 3 each see r = 1/3 but the other two phases fix G. It is enough that one phase does.
