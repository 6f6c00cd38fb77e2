# Helper subcircuits in a leaf file break the dco bench

The first banks held their unit cells as helper subcircuits (cap_bank_coarse_unit and cap_bank_fine_unit) in the same files as the leaves. When signoff ran the dco bench at tt_27C_1v80, it dropped the leaves from the deck but kept the helpers, and also put them into the cell netlist. ngspice warned that the second definitions were ignored, and then stopped on a line it had read correctly before: `too few nodes: xcoil tank_p tank_n vss coil_pi`. Removing the duplicated helpers from the deck made the same run read cleanly.

The banks are now flat. Each bit is written out with `m` on its devices (2^k units for coarse bit k, 16 units a thermometer segment), which keeps the same binary and unit weights. A leaf that needs a helper must keep it out of the deck by some other route, so flat leaves are the safe choice in this project.
