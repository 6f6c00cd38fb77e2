* Tank coil: 1 nH, Q 10 at 3 GHz, pi model kept outside every cell
* coil_scale moves the inductance and its loss together, for the coil's 3 % tolerance.
.param coil_scale=1
.subckt coil_pi tank_p tank_n vss
* series loss for Q 10 at 3 GHz: 2*pi*3G*1n/10
lcoil tank_p mid {1n*coil_scale}
rcoil mid tank_n {1.885*coil_scale}
* shunt capacitance of the winding, half at each end
cshunt_p tank_p vss 30f
cshunt_n tank_n vss 30f
.ends coil_pi
