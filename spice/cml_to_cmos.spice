* CML to rail-to-rail converter on vddd
.subckt cml_to_cmos in_p in_n out vbn vddd vss

* Every mismatch-critical device is one wide finger, never m > 1. The kit draws one mismatch
* sample per instance and scales it by w and l only, so m parallel copies match no better than one.

* input stage: NMOS pair into a PMOS mirror
* tail: six units of the bias device in one finger, 300 uA
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xin_p mirror in_p tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_n amp in_n tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror: lvt so the diode sits near 1.1 V and keeps the input pair out of triode
* It sets most of the edge offset, because its current error scales the slew time of amp.
xmir_d mirror mirror vddd vddd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmir_o amp mirror vddd vddd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* level restore
* threshold kept low, so amp slews a shorter way before the edge
xinv1_p mid amp vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv1_n mid amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter, wide for a fast edge into about 25 fF of clock inputs
xinv2_p out mid vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinv2_n out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load
cw_out out vss 3f
cw_in_p in_p vss 2f
cw_in_n in_n vss 2f
.ends cml_to_cmos
