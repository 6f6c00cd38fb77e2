* CML to rail-to-rail converter on vddd
.subckt cml_to_cmos in_p in_n out vbn vddd vss

* input stage: NMOS pair into a PMOS mirror
* tail: 6 units of the bias device, 300 uA, to slew the amp node in about 60 ps
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: 3 um2 each for about 4.5 mV offset sigma, under 0.5 ps at the divider's edge rate
xin_p mirror in_p tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_n amp in_n tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror: lvt so the diode sits near 1.1 V and keeps the input pair out of triode
xmir_d mirror mirror vddd vddd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir_o amp mirror vddd vddd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level restore: amp only falls to about 0.4 V, so the first inverter is strong on top
xinv1_p mid amp vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv1_n mid amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter, sized for an inv_2 and its wire
xinv2_p out mid vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv2_n out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cw_out out vss 3f
cw_in_p in_p vss 2f
cw_in_n in_n vss 2f
.ends cml_to_cmos
