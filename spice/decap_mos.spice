* On-chip supply decoupling from the kit's MOS gate capacitance
.subckt decap_mos vdd vss
* 40 fingers of 5 um x 4 um thin-oxide nfet, about 8.5 fF/um2 of gate, near 7 pF in all
xm1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends decap_mos
