* unit_row, extracted by Magic
.subckt unit_row x ks pre pm vddq vss
X0 bot ks vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X1 vss ks bot vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X2 bot ks vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
+ w=0.840 l=150n
X3 bot_far ks vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X4 bot ks vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.42 l=0.15
X5 mid ks vddq vddq sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15 m=2
X6 mid ks vddq vddq sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 bot pre mid vddq sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 x bot sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X9 x bot sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1
X10 bot x sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X11 x bot_far sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X12 pre pm vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.58 ps=4.58 w=2 l=0.15
X13 vss pm pre vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.28 ps=2.28 w=2 l=0.15
X14 pre pm vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.28 ps=2.28 w=2 l=0.15
Cw0 x vss 1.25e-15
Cw1 vss x 2f
Cw2 bot vss 0.5f
Cw3 ks bot 0.25e-15
Cw4 bot ks 0.5e-15
Cw5 bot_far vss 0.75f
Rtie0 vddq vddq_1 1m
Rfloat0 island 0 1e15
Cw6 island x 0.1f
.ends unit_row
