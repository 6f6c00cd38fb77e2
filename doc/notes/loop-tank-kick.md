# Ten-cycle run: a large tank kick stopped the first time step

The first prerun of the ten-cycle run at tt_27C_1v80 stopped 20 ps into the transient with "Timestep too small" on the DTC's decoupling. It started the tank with 1.4 V and 0.4 V on its nodes, while at the same moment the logic's reset loaded every code through 58 kit buffers. The held operating point and the step of every code at once left Newton with no step that converged. With the 0.9 V and 0.6 V kick that the dco bench uses (see the note on a large initial-condition kick) the same deck runs, and the tank reaches its full swing within the 12 ns before the divider is released. The deck has since dropped `.ic` altogether and starts the tank with a current pulse (see the note on the slow corner's operating point).
