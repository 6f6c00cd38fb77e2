* Fine tuning bank: minimum PMOS gate capacitors switched through their source and drain
.subckt cap_bank_fine tank_p tank_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 d0 d1 d2 vdda vss

* One unit is a minimum pfet_01v8 on each side with its gate on the tank and its source, drain and nothing else on the code line.
* A high line inverts the channel under the gate, which sits near 0.75 V, and a low line leaves it depleted, so 1 adds capacitance.
* The nwell stays on vdda in both states. A segment repeats the unit with m, which keeps the bank monotonic.

* thermometer segments, 16 units each
xvar_p_t0 t0 tank_p t0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest device the kit allows, near 75 kHz a unit
xvar_n_t0 t0 tank_n t0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t1 t1 tank_p t1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t1 t1 tank_n t1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t2 t2 tank_p t2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t2 t2 tank_n t2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t3 t3 tank_p t3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t3 t3 tank_n t3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t4 t4 tank_p t4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t4 t4 tank_n t4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t5 t5 tank_p t5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t5 t5 tank_n t5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t6 t6 tank_p t6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t6 t6 tank_n t6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t7 t7 tank_p t7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t7 t7 tank_n t7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t8 t8 tank_p t8 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t8 t8 tank_n t8 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t9 t9 tank_p t9 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t9 t9 tank_n t9 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t10 t10 tank_p t10 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t10 t10 tank_n t10 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t11 t11 tank_p t11 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t11 t11 tank_n t11 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t12 t12 tank_p t12 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t12 t12 tank_n t12 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t13 t13 tank_p t13 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t13 t13 tank_n t13 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t14 t14 tank_p t14 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t14 t14 tank_n t14 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t15 t15 tank_p t15 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t15 t15 tank_n t15 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t16 t16 tank_p t16 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t16 t16 tank_n t16 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t17 t17 tank_p t17 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t17 t17 tank_n t17 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t18 t18 tank_p t18 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t18 t18 tank_n t18 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t19 t19 tank_p t19 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t19 t19 tank_n t19 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t20 t20 tank_p t20 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t20 t20 tank_n t20 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t21 t21 tank_p t21 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t21 t21 tank_n t21 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t22 t22 tank_p t22 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t22 t22 tank_n t22 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t23 t23 tank_p t23 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t23 t23 tank_n t23 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t24 t24 tank_p t24 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t24 t24 tank_n t24 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t25 t25 tank_p t25 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t25 t25 tank_n t25 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t26 t26 tank_p t26 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t26 t26 tank_n t26 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t27 t27 tank_p t27 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t27 t27 tank_n t27 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t28 t28 tank_p t28 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t28 t28 tank_n t28 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t29 t29 tank_p t29 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t29 t29 tank_n t29 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_t30 t30 tank_p t30 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_t30 t30 tank_n t30 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* binary LSBs
xvar_p_b0 b0 tank_p b0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_b0 b0 tank_n b0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_b1 b1 tank_p b1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_b1 b1 tank_n b1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_b2 b2 tank_p b2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_b2 b2 tank_n b2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_b3 b3 tank_p b3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_b3 b3 tank_n b3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dither units, 1 LSB each
xvar_p_d0 d0 tank_p d0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_d0 d0 tank_n d0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_d1 d1 tank_p d1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_d1 d1 tank_n d1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p_d2 d2 tank_p d2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n_d2 d2 tank_n d2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
cw_tank_p tank_p vss 10f
cw_tank_n tank_n vss 10f
cw_t0 t0 vss 3f
cw_t1 t1 vss 3f
cw_t2 t2 vss 3f
cw_t3 t3 vss 3f
cw_t4 t4 vss 3f
cw_t5 t5 vss 3f
cw_t6 t6 vss 3f
cw_t7 t7 vss 3f
cw_t8 t8 vss 3f
cw_t9 t9 vss 3f
cw_t10 t10 vss 3f
cw_t11 t11 vss 3f
cw_t12 t12 vss 3f
cw_t13 t13 vss 3f
cw_t14 t14 vss 3f
cw_t15 t15 vss 3f
cw_t16 t16 vss 3f
cw_t17 t17 vss 3f
cw_t18 t18 vss 3f
cw_t19 t19 vss 3f
cw_t20 t20 vss 3f
cw_t21 t21 vss 3f
cw_t22 t22 vss 3f
cw_t23 t23 vss 3f
cw_t24 t24 vss 3f
cw_t25 t25 vss 3f
cw_t26 t26 vss 3f
cw_t27 t27 vss 3f
cw_t28 t28 vss 3f
cw_t29 t29 vss 3f
cw_t30 t30 vss 3f
cw_b0 b0 vss 2f
cw_b1 b1 vss 2f
cw_b2 b2 vss 2f
cw_b3 b3 vss 2f
cw_d0 d0 vss 2f
cw_d1 d1 vss 2f
cw_d2 d2 vss 2f
.ends cap_bank_fine
