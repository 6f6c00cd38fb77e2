* plumb-edge DCO tuning points for scripts/dco_tune.py, one coarse code and a list of fine words
* Lines holding @NAME@ are filled in by the script.
.include "@HEADER@"
.include "@NETLIST@"
@EXTRA_INCLUDES@
.include "@ROOT@/spice/plumb_edge.spice"
.include "@ROOT@/benches/package.spice"

.options method=trap
.param coarse=@COARSE@ fine=0 dither=0 bypass=0

* supplies and grounds through the package
vsup_a vdda_pin 0 {vdd}
xpkg_a vdda_pin vdda vss package_supply
vsup_d vddd_pin 0 {vdd}
xpkg_d vddd_pin vddd vss package_supply
xgnd vss 0 package_ground
vsup_l vddl_pin 0 {vdd}
xpkg_l vddl_pin vddl vssl package_supply
xgnd_l vssl 0 package_ground

* bias cell, enabled from the start
vlevel_bias level_bias 0 0
xdrive_bias level_bias vssl vssl vddl vddl bias_en sky130_fd_sc_hd__inv_2
xbias bias_en vbn vbp vdda vss bias
* vbn feeds the CML and converter tails in the chip, about 40 unit gates
xload_vbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable and bypass
vlevel_en level_en 0 0
xdrive_en level_en vssl vssl vddl vddl en sky130_fd_sc_hd__inv_2
vlevel_bypass level_bypass 0 {vdd - vdd*bypass}
xdrive_bypass level_bypass vssl vssl vddl vddl bypass sky130_fd_sc_hd__inv_2

* codes from logic-level drivers, so each level source holds the complement of its bit
vlevel_c0 level_c0 0 {vdd - vdd*(floor(coarse/1)-2*floor(coarse/2))}
xdrive_c0 level_c0 vssl vssl vddl vddl c0 sky130_fd_sc_hd__inv_2
vlevel_c1 level_c1 0 {vdd - vdd*(floor(coarse/2)-2*floor(coarse/4))}
xdrive_c1 level_c1 vssl vssl vddl vddl c1 sky130_fd_sc_hd__inv_2
vlevel_c2 level_c2 0 {vdd - vdd*(floor(coarse/4)-2*floor(coarse/8))}
xdrive_c2 level_c2 vssl vssl vddl vddl c2 sky130_fd_sc_hd__inv_2
vlevel_c3 level_c3 0 {vdd - vdd*(floor(coarse/8)-2*floor(coarse/16))}
xdrive_c3 level_c3 vssl vssl vddl vddl c3 sky130_fd_sc_hd__inv_2
vlevel_c4 level_c4 0 {vdd - vdd*(floor(coarse/16)-2*floor(coarse/32))}
xdrive_c4 level_c4 vssl vssl vddl vddl c4 sky130_fd_sc_hd__inv_2
vlevel_c5 level_c5 0 {vdd - vdd*(floor(coarse/32)-2*floor(coarse/64))}
xdrive_c5 level_c5 vssl vssl vddl vddl c5 sky130_fd_sc_hd__inv_2
* The word sets floor(fine/16) thermometer segments and its low four bits on b3..b0. dither counts d units on.
vlevel_t0 level_t0 0 {(0 < floor(fine/16)) ? 0 : vdd}
xdrive_t0 level_t0 vssl vssl vddl vddl t0 sky130_fd_sc_hd__inv_2
vlevel_t1 level_t1 0 {(1 < floor(fine/16)) ? 0 : vdd}
xdrive_t1 level_t1 vssl vssl vddl vddl t1 sky130_fd_sc_hd__inv_2
vlevel_t2 level_t2 0 {(2 < floor(fine/16)) ? 0 : vdd}
xdrive_t2 level_t2 vssl vssl vddl vddl t2 sky130_fd_sc_hd__inv_2
vlevel_t3 level_t3 0 {(3 < floor(fine/16)) ? 0 : vdd}
xdrive_t3 level_t3 vssl vssl vddl vddl t3 sky130_fd_sc_hd__inv_2
vlevel_t4 level_t4 0 {(4 < floor(fine/16)) ? 0 : vdd}
xdrive_t4 level_t4 vssl vssl vddl vddl t4 sky130_fd_sc_hd__inv_2
vlevel_t5 level_t5 0 {(5 < floor(fine/16)) ? 0 : vdd}
xdrive_t5 level_t5 vssl vssl vddl vddl t5 sky130_fd_sc_hd__inv_2
vlevel_t6 level_t6 0 {(6 < floor(fine/16)) ? 0 : vdd}
xdrive_t6 level_t6 vssl vssl vddl vddl t6 sky130_fd_sc_hd__inv_2
vlevel_t7 level_t7 0 {(7 < floor(fine/16)) ? 0 : vdd}
xdrive_t7 level_t7 vssl vssl vddl vddl t7 sky130_fd_sc_hd__inv_2
vlevel_t8 level_t8 0 {(8 < floor(fine/16)) ? 0 : vdd}
xdrive_t8 level_t8 vssl vssl vddl vddl t8 sky130_fd_sc_hd__inv_2
vlevel_t9 level_t9 0 {(9 < floor(fine/16)) ? 0 : vdd}
xdrive_t9 level_t9 vssl vssl vddl vddl t9 sky130_fd_sc_hd__inv_2
vlevel_t10 level_t10 0 {(10 < floor(fine/16)) ? 0 : vdd}
xdrive_t10 level_t10 vssl vssl vddl vddl t10 sky130_fd_sc_hd__inv_2
vlevel_t11 level_t11 0 {(11 < floor(fine/16)) ? 0 : vdd}
xdrive_t11 level_t11 vssl vssl vddl vddl t11 sky130_fd_sc_hd__inv_2
vlevel_t12 level_t12 0 {(12 < floor(fine/16)) ? 0 : vdd}
xdrive_t12 level_t12 vssl vssl vddl vddl t12 sky130_fd_sc_hd__inv_2
vlevel_t13 level_t13 0 {(13 < floor(fine/16)) ? 0 : vdd}
xdrive_t13 level_t13 vssl vssl vddl vddl t13 sky130_fd_sc_hd__inv_2
vlevel_t14 level_t14 0 {(14 < floor(fine/16)) ? 0 : vdd}
xdrive_t14 level_t14 vssl vssl vddl vddl t14 sky130_fd_sc_hd__inv_2
vlevel_t15 level_t15 0 {(15 < floor(fine/16)) ? 0 : vdd}
xdrive_t15 level_t15 vssl vssl vddl vddl t15 sky130_fd_sc_hd__inv_2
vlevel_t16 level_t16 0 {(16 < floor(fine/16)) ? 0 : vdd}
xdrive_t16 level_t16 vssl vssl vddl vddl t16 sky130_fd_sc_hd__inv_2
vlevel_t17 level_t17 0 {(17 < floor(fine/16)) ? 0 : vdd}
xdrive_t17 level_t17 vssl vssl vddl vddl t17 sky130_fd_sc_hd__inv_2
vlevel_t18 level_t18 0 {(18 < floor(fine/16)) ? 0 : vdd}
xdrive_t18 level_t18 vssl vssl vddl vddl t18 sky130_fd_sc_hd__inv_2
vlevel_t19 level_t19 0 {(19 < floor(fine/16)) ? 0 : vdd}
xdrive_t19 level_t19 vssl vssl vddl vddl t19 sky130_fd_sc_hd__inv_2
vlevel_t20 level_t20 0 {(20 < floor(fine/16)) ? 0 : vdd}
xdrive_t20 level_t20 vssl vssl vddl vddl t20 sky130_fd_sc_hd__inv_2
vlevel_t21 level_t21 0 {(21 < floor(fine/16)) ? 0 : vdd}
xdrive_t21 level_t21 vssl vssl vddl vddl t21 sky130_fd_sc_hd__inv_2
vlevel_t22 level_t22 0 {(22 < floor(fine/16)) ? 0 : vdd}
xdrive_t22 level_t22 vssl vssl vddl vddl t22 sky130_fd_sc_hd__inv_2
vlevel_t23 level_t23 0 {(23 < floor(fine/16)) ? 0 : vdd}
xdrive_t23 level_t23 vssl vssl vddl vddl t23 sky130_fd_sc_hd__inv_2
vlevel_t24 level_t24 0 {(24 < floor(fine/16)) ? 0 : vdd}
xdrive_t24 level_t24 vssl vssl vddl vddl t24 sky130_fd_sc_hd__inv_2
vlevel_t25 level_t25 0 {(25 < floor(fine/16)) ? 0 : vdd}
xdrive_t25 level_t25 vssl vssl vddl vddl t25 sky130_fd_sc_hd__inv_2
vlevel_t26 level_t26 0 {(26 < floor(fine/16)) ? 0 : vdd}
xdrive_t26 level_t26 vssl vssl vddl vddl t26 sky130_fd_sc_hd__inv_2
vlevel_t27 level_t27 0 {(27 < floor(fine/16)) ? 0 : vdd}
xdrive_t27 level_t27 vssl vssl vddl vddl t27 sky130_fd_sc_hd__inv_2
vlevel_t28 level_t28 0 {(28 < floor(fine/16)) ? 0 : vdd}
xdrive_t28 level_t28 vssl vssl vddl vddl t28 sky130_fd_sc_hd__inv_2
vlevel_t29 level_t29 0 {(29 < floor(fine/16)) ? 0 : vdd}
xdrive_t29 level_t29 vssl vssl vddl vddl t29 sky130_fd_sc_hd__inv_2
vlevel_t30 level_t30 0 {(30 < floor(fine/16)) ? 0 : vdd}
xdrive_t30 level_t30 vssl vssl vddl vddl t30 sky130_fd_sc_hd__inv_2
vlevel_b0 level_b0 0 {vdd - vdd*(floor(fine/1)-2*floor(fine/2))}
xdrive_b0 level_b0 vssl vssl vddl vddl b0 sky130_fd_sc_hd__inv_2
vlevel_b1 level_b1 0 {vdd - vdd*(floor(fine/2)-2*floor(fine/4))}
xdrive_b1 level_b1 vssl vssl vddl vddl b1 sky130_fd_sc_hd__inv_2
vlevel_b2 level_b2 0 {vdd - vdd*(floor(fine/4)-2*floor(fine/8))}
xdrive_b2 level_b2 vssl vssl vddl vddl b2 sky130_fd_sc_hd__inv_2
vlevel_b3 level_b3 0 {vdd - vdd*(floor(fine/8)-2*floor(fine/16))}
xdrive_b3 level_b3 vssl vssl vddl vddl b3 sky130_fd_sc_hd__inv_2
vlevel_d0 level_d0 0 {(0 < dither) ? 0 : vdd}
xdrive_d0 level_d0 vssl vssl vddl vddl d0 sky130_fd_sc_hd__inv_2
vlevel_d1 level_d1 0 {(1 < dither) ? 0 : vdd}
xdrive_d1 level_d1 vssl vssl vddl vddl d1 sky130_fd_sc_hd__inv_2
vlevel_d2 level_d2 0 {(2 < dither) ? 0 : vdd}
xdrive_d2 level_d2 vssl vssl vddl vddl d2 sky130_fd_sc_hd__inv_2

* oscillator with its coil
xdco tank_p tank_n vbp en bypass c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13
+ t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 d0 d1 d2 vdda vss dco

* next stage input: the divide-by-2 clock coupling, 200 fF of MIM into two 40 um lvt clock gates a side at 0.6 of the supply (fed from vddd here, so power_mw holds the oscillator alone)
xload_cap_p tank_p load_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload_cap_n tank_n load_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload_top vddd load_cm vss sky130_fd_pr__res_high_po w=0.35 l=14
xload_bottom load_cm vss vss sky130_fd_pr__res_high_po w=0.35 l=22
xload_feed_p load_cm load_p vss sky130_fd_pr__res_high_po w=0.35 l=10
xload_feed_n load_cm load_n vss sky130_fd_pr__res_high_po w=0.35 l=10
xload_gate_p vss load_p vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_gate_n vss load_n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
cload_wire_p tank_p vss 10f
cload_wire_n tank_n vss 10f

* kick
* A held differential start-up offset. A larger kick stalls the operating point solver.
.ic v(tank_p)=0.9 v(tank_n)=0.6

.control
set num_threads=1
compose fine_words values @FINE_WORDS@
let count = length(fine_words)
let point = 0
while point < count
  let word = fine_words[point]
  alterparam fine = $&word
  reset
  tran 6p 4.6n 0 6p
  let vdiff = v(tank_p) - v(tank_n)
  wrdata @WORK@/wave_$&point vdiff
  destroy all
  let point = point + 1
end
echo tune_points_written
.endc
.end
