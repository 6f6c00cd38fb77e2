# Crossings runs of a bench with a grid of points

When the div2 rows got a grid of temperatures and supplies (`at` in the limits file), `make crossings` ran the div2 bench at each crossing over the whole grid at the crossing's process and passives, four runs in place of one. signoff printed one figure line per point, tagged with its temperature and supply, and scripts/crossings.py, which read only untagged lines, reported div2 as failed at all four crossings with signoff's last line as the reason.

The script now runs a bench whose rows carry a grid (div2) at the crossing's own temperature and supply alone, read from benches/crossings.toml, and reads a tagged figure line. A log with more than one point at one crossing is a fault rather than a figure, since no single point stands for the crossing. tests/test_crossings.py holds both cases and the command the script builds. The rerun of the div2 bench at the four crossings (make crossings on the circuits of 0e1876c, schematic) met at each.
