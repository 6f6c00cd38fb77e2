* Package and supply network for every bench
* Off-chip: bond wire and lead as 1 nH and 0.2 ohm, on every supply pin and on the ground.
* On chip: the kit's MOS decoupling, damped.
.subckt package_supply pin chip vss
lbond pin mid 1n
rbond mid chip 0.2
xdecap chip vss decap_mos
.ends package_supply

* chip ground back to the board, which is node 0 in a bench
* The die sits on an exposed paddle tied to the board's ground. Without a path through it, the die's
* common mode has little capacitance beside the bond wire and rings at tens of GHz after every sharp edge,
* which the integrator then has to follow. A die of about 2 mm2 on 25 um of die attach has about 3 pF to
* the paddle, behind about 15 ohm of lightly doped substrate. That is near sqrt(1 nH / 3 pF) = 18 ohm,
* so the mode with the bond wire has a Q near 1.
* The pad and lead's own 0.3 pF to the paddle stays on the die's side. Without it the ground node is
* purely resistive at short steps, and Newton stalled there in the settle bench's divider fit.
.subckt package_ground chip board
lbond chip mid 1n
rbond mid board 0.2
rsub chip backside 15
cpaddle backside board 3p
cpad chip board 0.3p
.ends package_ground
