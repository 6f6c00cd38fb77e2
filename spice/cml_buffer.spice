* CML lane driver for one phase pair
.subckt cml_buffer in_p in_n out_p out_n vbn vdda vss

* tail: 40 units of the bias device, 2 mA
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: steers fully with the divider's 0.5 V swing
xin_p out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_n out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads near 210 ohm, for 300 mV or more at the slow corner
xload_p vdda out_p vss sky130_fd_pr__res_high_po w=5.73 l=2.4
xload_n vdda out_n vss sky130_fd_pr__res_high_po w=5.73 l=2.4

* bias line decoupling
xdec_vbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire load
cw_out_p out_p vss 20f
cw_out_n out_n vss 20f
.ends cml_buffer
