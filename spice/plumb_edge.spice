* plumb-edge analog top: every leaf wired as in the block diagram
* The leaves come from spice/NAME.spice. Benches include this file after them.
.include coil_pi.spice

.subckt dco tank_p tank_n vbp en c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 d0 d1 d2 vdda vss
xcore tank_p tank_n vbp en vdda vss dco_core
xcoarse tank_p tank_n c0 c1 c2 c3 c4 c5 vdda vss cap_bank_coarse
xfine tank_p tank_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 d0 d1 d2 vdda vss cap_bank_fine
xcoil tank_p tank_n vss coil_pi
.ends dco

.subckt plumb_edge ref_in clk_i_p clk_i_n clk_q_p clk_q_n clk_ref fb early late
+ en div_rstn modulus ptr0 ptr1 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 d0 d1 d2 vdda vddd vss

* bias and reference
xbias en vbn vbp vdda vss bias
xref ref_in clk_ref vddd vss ref_buffer

* oscillator
xdco tank_p tank_n vbp en c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 d0 d1 d2 vdda vss dco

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

* DTC and detector
xdtc fb k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 dly_p dly_n vddd vss dtc
xbbpd clk_ref dly_p dly_n early late vddd vss bbpd

* on-chip decoupling
xdec_a vdda vss decap_mos
xdec_d vddd vss decap_mos
.ends plumb_edge
