* Package and supply network for every bench
* Off-chip: bond wire and lead as 1 nH and 0.2 ohm. On chip: the kit's MOS decoupling.
.subckt package_supply pin chip vss
lbond pin mid 1n
rbond mid chip 0.2
xdecap chip vss decap_mos
.ends package_supply
