* Coarse tuning bank: fixed MIM plus six binary switched MIM pairs
.subckt cap_bank_coarse tank_p tank_n c0 c1 c2 c3 c4 c5 vdda vss

* fixed tank capacitance
xfixed tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 m=4 $ 1.76 pF, puts band 0 near 3.3 GHz at typical

* binary switched pairs
* Each LSB is a 4.8 um MIM on each side with a series NMOS switch between the two bottom plates.
* Weak pull-downs and pull-ups hold the plates at vss when on and at vdda when off, so the switch junctions stay reverse biased.
* Bit k repeats the LSB devices 2^k times.

* bit c0, 1 unit
xcap_p0 tank_p plate_p0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1 $ 49 fF a side, near 12 MHz a step at 3 GHz
xcap_n0 tank_n plate_n0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
xswitch0 plate_p0 c0 plate_n0 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 m=1 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ about 40 ohm on by estimate, for a switched Q near 40
xdown_p0 plate_p0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets DC only
xdown_n0 plate_n0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_p0 plate_p0 c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_n0 plate_n0 c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit c1, 2 units
xcap_p1 tank_p plate_p1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=2
xcap_n1 tank_n plate_n1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=2
xswitch1 plate_p1 c1 plate_n1 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 m=2 ad=1.015 as=2.03 pd=7.29 ps=14.58
xdown_p1 plate_p1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdown_n1 plate_n1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_p1 plate_p1 c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_n1 plate_n1 c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit c2, 4 units
xcap_p2 tank_p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=4
xcap_n2 tank_n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=4
xswitch2 plate_p2 c2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 m=4 ad=1.015 as=2.03 pd=7.29 ps=14.58
xdown_p2 plate_p2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdown_n2 plate_n2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_p2 plate_p2 c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_n2 plate_n2 c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit c3, 8 units
xcap_p3 tank_p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=8
xcap_n3 tank_n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=8
xswitch3 plate_p3 c3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 m=8 ad=1.015 as=2.03 pd=7.29 ps=14.58
xdown_p3 plate_p3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdown_n3 plate_n3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_p3 plate_p3 c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_n3 plate_n3 c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit c4, 16 units
xcap_p4 tank_p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=16
xcap_n4 tank_n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=16
xswitch4 plate_p4 c4 plate_n4 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 m=16 ad=1.015 as=2.03 pd=7.29 ps=14.58
xdown_p4 plate_p4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdown_n4 plate_n4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_p4 plate_p4 c4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_n4 plate_n4 c4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit c5, 32 units
xcap_p5 tank_p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=32
xcap_n5 tank_n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=32
xswitch5 plate_p5 c5 plate_n5 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 m=32 ad=1.015 as=2.03 pd=7.29 ps=14.58
xdown_p5 plate_p5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdown_n5 plate_n5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_p5 plate_p5 c5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_n5 plate_n5 c5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
cw_tank_p tank_p vss 15f
cw_tank_n tank_n vss 15f
cw_c0 c0 vss 3f
cw_c1 c1 vss 3f
cw_c2 c2 vss 3f
cw_c3 c3 vss 4f
cw_c4 c4 vss 5f
cw_c5 c5 vss 8f
cw_plate_p0 plate_p0 vss 0.5f
cw_plate_n0 plate_n0 vss 0.5f
cw_plate_p1 plate_p1 vss 1f
cw_plate_n1 plate_n1 vss 1f
cw_plate_p2 plate_p2 vss 2f
cw_plate_n2 plate_n2 vss 2f
cw_plate_p3 plate_p3 vss 4f
cw_plate_n3 plate_n3 vss 4f
cw_plate_p4 plate_p4 vss 8f
cw_plate_n4 plate_n4 vss 8f
cw_plate_p5 plate_p5 vss 16f
cw_plate_n5 plate_n5 vss 16f
.ends cap_bank_coarse
