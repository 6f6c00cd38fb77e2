# Ten-cycle run: the DCO runs 0.4 % fast at the fast corner

At ff_n40C_1v89 the coarse code and fine word that the tuning script finds for 2.935 GHz give 2.947 GHz in the whole loop deck. At typical the two agree within 0.03 % and at the slow corner within 0.1 %. The loop deck drives the tank with the real divider, converters and package network, where the tuning deck has a copy of the divider's clock input and a plain supply, and it uses a time step of a fiftieth of the DCO period, which moves an LC tank by up to 0.1 % under trapezoidal integration.

The prerun of the ten-cycle run measures the deck's own feedback period with the loop frozen and moves the fine word onto channel (about 150 LSB at the fast corner, inside the 512-LSB bank). The cause of the remaining 0.3 % has not been found. The model's fit will have to take the DCO frequency from the loop deck rather than the tuning deck until it is.
