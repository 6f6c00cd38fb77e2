* On-chip supply decoupling: the kit's MOS gate capacitance behind a damping resistor
.subckt decap_mos vdd vss
* A bare MOS decap rings with the 1 nH package for about 10 ns. The series poly resistor sits
* near the package impedance sqrt(1 nH / 20 pF), which damps the ring within about a nanosecond.
xrdamp vdd damp sky130_fd_pr__res_generic_po w=5 l=1 $ about 10 ohm
xm1 vss damp vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=115 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 20 pF

* estimated wire load
cw_damp damp vss 5f
.ends decap_mos
