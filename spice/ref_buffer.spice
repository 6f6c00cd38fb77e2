* ref_buffer: AC-coupled, self-biased input inverter and a tapered inverter chain

.subckt ref_buffer ref_in clk_ref vddq vss

* bias tee
* 16 um x 16 um MIM, about 0.5 pF, so the first gate (about 10 fF) takes 98 % of the swing
* and the 50 ohm source still gives a 25 ps corner, well inside its 150 ps edge
xcc ref_in sq_in sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* about 200 kohm from output to input, 100 ns with the MIM cap, so the
* bias droops under 50 mV in a half period
xrb sq_out sq_in vss sky130_fd_pr__res_high_po_0p35 l=215

* first stage, self-biased at its trip point
* no wider than needed because it draws crowbar current whenever the reference is idle
xsq_n sq_out sq_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq_p sq_out sq_in vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tapered chain, fan-out near 2.5 into about 30 fF
xs2_n s2 sq_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_p s2 sq_out vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_p s3 s2 vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4_n clk_ref s3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs4_p clk_ref s3 vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire load
cw_in ref_in vss 20f
cw_sq sq_in vss 2f
cw_out clk_ref vss 5f
.ends ref_buffer
