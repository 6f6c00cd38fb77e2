* Package and supply network for every bench
* Off-chip: bond wire and lead as 1 nH and 0.2 ohm, on every supply pin and on the ground.
* On chip: the kit's MOS decoupling, damped.
.subckt package_supply pin chip vss
lbond pin mid 1n
rbond mid chip 0.2
xdecap chip vss decap_mos
.ends package_supply

* chip ground back to the board, which is node 0 in a bench
.subckt package_ground chip board
lbond chip mid 1n
rbond mid board 0.2
.ends package_ground
