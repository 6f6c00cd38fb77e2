* plumb-edge analog top: every leaf wired as in the block diagram
* The leaves come from spice/NAME.spice. Benches include this file after them.
.include coil_pi.spice

.subckt dco tank_p tank_n vbp en bypass c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 d0 d1 d2 vdda
+ vss

* code drivers on vdda, placed at the banks
* A fine unit's capacitance follows the level of its code line, so the lines are re-driven
* from the oscillator's own supply rather than from the logic's.
xdrv_c0 c0 vss vss vdda vdda c0_bank sky130_fd_sc_hd__buf_2
xdrv_c1 c1 vss vss vdda vdda c1_bank sky130_fd_sc_hd__buf_2
xdrv_c2 c2 vss vss vdda vdda c2_bank sky130_fd_sc_hd__buf_2
xdrv_c3 c3 vss vss vdda vdda c3_bank sky130_fd_sc_hd__buf_2
xdrv_c4 c4 vss vss vdda vdda c4_bank sky130_fd_sc_hd__buf_2
xdrv_c5 c5 vss vss vdda vdda c5_bank sky130_fd_sc_hd__buf_2
xdrv_t0 t0 vss vss vdda vdda t0_bank sky130_fd_sc_hd__buf_2
xdrv_t1 t1 vss vss vdda vdda t1_bank sky130_fd_sc_hd__buf_2
xdrv_t2 t2 vss vss vdda vdda t2_bank sky130_fd_sc_hd__buf_2
xdrv_t3 t3 vss vss vdda vdda t3_bank sky130_fd_sc_hd__buf_2
xdrv_t4 t4 vss vss vdda vdda t4_bank sky130_fd_sc_hd__buf_2
xdrv_t5 t5 vss vss vdda vdda t5_bank sky130_fd_sc_hd__buf_2
xdrv_t6 t6 vss vss vdda vdda t6_bank sky130_fd_sc_hd__buf_2
xdrv_t7 t7 vss vss vdda vdda t7_bank sky130_fd_sc_hd__buf_2
xdrv_t8 t8 vss vss vdda vdda t8_bank sky130_fd_sc_hd__buf_2
xdrv_t9 t9 vss vss vdda vdda t9_bank sky130_fd_sc_hd__buf_2
xdrv_t10 t10 vss vss vdda vdda t10_bank sky130_fd_sc_hd__buf_2
xdrv_t11 t11 vss vss vdda vdda t11_bank sky130_fd_sc_hd__buf_2
xdrv_t12 t12 vss vss vdda vdda t12_bank sky130_fd_sc_hd__buf_2
xdrv_t13 t13 vss vss vdda vdda t13_bank sky130_fd_sc_hd__buf_2
xdrv_t14 t14 vss vss vdda vdda t14_bank sky130_fd_sc_hd__buf_2
xdrv_t15 t15 vss vss vdda vdda t15_bank sky130_fd_sc_hd__buf_2
xdrv_t16 t16 vss vss vdda vdda t16_bank sky130_fd_sc_hd__buf_2
xdrv_t17 t17 vss vss vdda vdda t17_bank sky130_fd_sc_hd__buf_2
xdrv_t18 t18 vss vss vdda vdda t18_bank sky130_fd_sc_hd__buf_2
xdrv_t19 t19 vss vss vdda vdda t19_bank sky130_fd_sc_hd__buf_2
xdrv_t20 t20 vss vss vdda vdda t20_bank sky130_fd_sc_hd__buf_2
xdrv_t21 t21 vss vss vdda vdda t21_bank sky130_fd_sc_hd__buf_2
xdrv_t22 t22 vss vss vdda vdda t22_bank sky130_fd_sc_hd__buf_2
xdrv_t23 t23 vss vss vdda vdda t23_bank sky130_fd_sc_hd__buf_2
xdrv_t24 t24 vss vss vdda vdda t24_bank sky130_fd_sc_hd__buf_2
xdrv_t25 t25 vss vss vdda vdda t25_bank sky130_fd_sc_hd__buf_2
xdrv_t26 t26 vss vss vdda vdda t26_bank sky130_fd_sc_hd__buf_2
xdrv_t27 t27 vss vss vdda vdda t27_bank sky130_fd_sc_hd__buf_2
xdrv_t28 t28 vss vss vdda vdda t28_bank sky130_fd_sc_hd__buf_2
xdrv_t29 t29 vss vss vdda vdda t29_bank sky130_fd_sc_hd__buf_2
xdrv_t30 t30 vss vss vdda vdda t30_bank sky130_fd_sc_hd__buf_2
xdrv_b0 b0 vss vss vdda vdda b0_bank sky130_fd_sc_hd__buf_2
xdrv_b1 b1 vss vss vdda vdda b1_bank sky130_fd_sc_hd__buf_2
xdrv_b2 b2 vss vss vdda vdda b2_bank sky130_fd_sc_hd__buf_2
xdrv_b3 b3 vss vss vdda vdda b3_bank sky130_fd_sc_hd__buf_2
xdrv_d0 d0 vss vss vdda vdda d0_bank sky130_fd_sc_hd__buf_2
xdrv_d1 d1 vss vss vdda vdda d1_bank sky130_fd_sc_hd__buf_2
xdrv_d2 d2 vss vss vdda vdda d2_bank sky130_fd_sc_hd__buf_2

* core, banks and coil
xcore tank_p tank_n vbp en bypass vdda vss dco_core
xcoarse tank_p tank_n c0_bank c1_bank c2_bank c3_bank c4_bank c5_bank vdda vss cap_bank_coarse
xfine tank_p tank_n t0_bank t1_bank t2_bank t3_bank t4_bank t5_bank t6_bank t7_bank t8_bank t9_bank
+ t10_bank t11_bank t12_bank t13_bank t14_bank t15_bank t16_bank t17_bank t18_bank t19_bank t20_bank
+ t21_bank t22_bank t23_bank t24_bank t25_bank t26_bank t27_bank t28_bank t29_bank t30_bank b0_bank
+ b1_bank b2_bank b3_bank d0_bank d1_bank d2_bank vdda vss cap_bank_fine
xcoil tank_p tank_n vss coil_pi

* estimated wire load
* code lines from the logic's edge to the drivers
cw_c0 c0 vss 10f
cw_c1 c1 vss 10f
cw_c2 c2 vss 10f
cw_c3 c3 vss 10f
cw_c4 c4 vss 10f
cw_c5 c5 vss 10f
cw_t0 t0 vss 10f
cw_t1 t1 vss 10f
cw_t2 t2 vss 10f
cw_t3 t3 vss 10f
cw_t4 t4 vss 10f
cw_t5 t5 vss 10f
cw_t6 t6 vss 10f
cw_t7 t7 vss 10f
cw_t8 t8 vss 10f
cw_t9 t9 vss 10f
cw_t10 t10 vss 10f
cw_t11 t11 vss 10f
cw_t12 t12 vss 10f
cw_t13 t13 vss 10f
cw_t14 t14 vss 10f
cw_t15 t15 vss 10f
cw_t16 t16 vss 10f
cw_t17 t17 vss 10f
cw_t18 t18 vss 10f
cw_t19 t19 vss 10f
cw_t20 t20 vss 10f
cw_t21 t21 vss 10f
cw_t22 t22 vss 10f
cw_t23 t23 vss 10f
cw_t24 t24 vss 10f
cw_t25 t25 vss 10f
cw_t26 t26 vss 10f
cw_t27 t27 vss 10f
cw_t28 t28 vss 10f
cw_t29 t29 vss 10f
cw_t30 t30 vss 10f
cw_b0 b0 vss 10f
cw_b1 b1 vss 10f
cw_b2 b2 vss 10f
cw_b3 b3 vss 10f
cw_d0 d0 vss 10f
cw_d1 d1 vss 10f
cw_d2 d2 vss 10f
.ends dco

.subckt plumb_edge ref_in clk_i_p clk_i_n clk_q_p clk_q_n clk_ref fb early late en bypass div_rstn
+ modulus ptr0 ptr1 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 d0
+ d1 d2 vdda vddd vddq vss

* bias and reference
xbias en vbn vbp vdda vss bias
xref ref_in clk_ref vddq vss ref_buffer

* oscillator
xdco tank_p tank_n vbp en bypass c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 d0 d1 d2 vdda vss dco

* divide-by-2 and lane outputs
xdiv tank_p tank_n i_p i_n q_p q_n vbn vdda vss div2_cml
xbuf_i i_p i_n clk_i_p clk_i_n vbn vdda vss cml_buffer
xbuf_q q_p q_n clk_q_p clk_q_n vbn vdda vss cml_buffer

* four CMOS phases
xconv0 i_p i_n ph0 vbn vddd vss cml_to_cmos
xconv1 q_p q_n ph1 vbn vddd vss cml_to_cmos
xconv2 i_n i_p ph2 vbn vddd vss cml_to_cmos
xconv3 q_n q_p ph3 vbn vddd vss cml_to_cmos

* sub-integer divider
xcount ph0 modulus div_rstn tc mid vddd vss mmd_tspc
xselect ph0 ph1 ph2 ph3 tc mid ptr0 ptr1 div_rstn fb vddd vss phase_select

* band-search window counter on ph0
* Its window, clear and count are not IP ports yet, so the window is tied closed and the counter held
* clear. It still loads ph0 exactly as the dummies in phase_select load the other three phases.
xwindow ph0 vss vddd count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 vddd vss
+ window_counter

* DTC and detector on the quiet supply
xdtc fb k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 dly_p dly_n vddq vss dtc
xbbpd clk_ref dly_p dly_n early late vddq vss bbpd

* on-chip decoupling, damped
xdec_a vdda vss decap_mos
xdec_d vddd vss decap_mos
xdec_q vddq vss decap_mos

* estimated wire load
cw_vbn vbn vss 50f
cw_vbp vbp vss 30f
cw_fb fb vss 10f
cw_clk_ref clk_ref vss 10f
.ends plumb_edge
