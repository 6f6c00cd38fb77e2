* plumb-edge DCO bench: tuning range over every coarse band, fine gain, swing and power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dco_core.spice
.include ../spice/cap_bank_coarse.spice
.include ../spice/cap_bank_fine.spice
.include ../spice/decap_mos.spice
.include ../spice/plumb_edge.spice
.include package.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.options method=trap
.param coarse=32 fine=256 dither=0 bias_length=6.5

* supplies through the package
vsup_a vdda_pin 0 {vdd}
xpkg_a vdda_pin vdda 0 package_supply
vsup_d vddd_pin 0 {vdd}
xpkg_d vddd_pin vddd 0 package_supply

* bias stand-in
* One unit PMOS diode fed by res_high_po, 50 uA at typical. bias_length moves the current for the spread checks.
xbias_diode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_res vbp 0 0 sky130_fd_pr__res_high_po_0p35 l={bias_length}

* enable
vlevel_en level_en 0 0
xdrive_en level_en 0 0 vddd vddd en sky130_fd_sc_hd__inv_2

* codes through kit inverters, so each level source holds the complement of its bit

* coarse code
vlevel_c0 level_c0 0 {vdd - vdd*(floor(coarse/1)-2*floor(coarse/2))}
xdrive_c0 level_c0 0 0 vddd vddd c0 sky130_fd_sc_hd__inv_2
vlevel_c1 level_c1 0 {vdd - vdd*(floor(coarse/2)-2*floor(coarse/4))}
xdrive_c1 level_c1 0 0 vddd vddd c1 sky130_fd_sc_hd__inv_2
vlevel_c2 level_c2 0 {vdd - vdd*(floor(coarse/4)-2*floor(coarse/8))}
xdrive_c2 level_c2 0 0 vddd vddd c2 sky130_fd_sc_hd__inv_2
vlevel_c3 level_c3 0 {vdd - vdd*(floor(coarse/8)-2*floor(coarse/16))}
xdrive_c3 level_c3 0 0 vddd vddd c3 sky130_fd_sc_hd__inv_2
vlevel_c4 level_c4 0 {vdd - vdd*(floor(coarse/16)-2*floor(coarse/32))}
xdrive_c4 level_c4 0 0 vddd vddd c4 sky130_fd_sc_hd__inv_2
vlevel_c5 level_c5 0 {vdd - vdd*(floor(coarse/32)-2*floor(coarse/64))}
xdrive_c5 level_c5 0 0 vddd vddd c5 sky130_fd_sc_hd__inv_2

* fine code
* The word sets floor(fine/16) thermometer segments and its low four bits on b3..b0. dither counts d units on.
vlevel_t0 level_t0 0 {(0 < floor(fine/16)) ? 0 : vdd}
xdrive_t0 level_t0 0 0 vddd vddd t0 sky130_fd_sc_hd__inv_2
vlevel_t1 level_t1 0 {(1 < floor(fine/16)) ? 0 : vdd}
xdrive_t1 level_t1 0 0 vddd vddd t1 sky130_fd_sc_hd__inv_2
vlevel_t2 level_t2 0 {(2 < floor(fine/16)) ? 0 : vdd}
xdrive_t2 level_t2 0 0 vddd vddd t2 sky130_fd_sc_hd__inv_2
vlevel_t3 level_t3 0 {(3 < floor(fine/16)) ? 0 : vdd}
xdrive_t3 level_t3 0 0 vddd vddd t3 sky130_fd_sc_hd__inv_2
vlevel_t4 level_t4 0 {(4 < floor(fine/16)) ? 0 : vdd}
xdrive_t4 level_t4 0 0 vddd vddd t4 sky130_fd_sc_hd__inv_2
vlevel_t5 level_t5 0 {(5 < floor(fine/16)) ? 0 : vdd}
xdrive_t5 level_t5 0 0 vddd vddd t5 sky130_fd_sc_hd__inv_2
vlevel_t6 level_t6 0 {(6 < floor(fine/16)) ? 0 : vdd}
xdrive_t6 level_t6 0 0 vddd vddd t6 sky130_fd_sc_hd__inv_2
vlevel_t7 level_t7 0 {(7 < floor(fine/16)) ? 0 : vdd}
xdrive_t7 level_t7 0 0 vddd vddd t7 sky130_fd_sc_hd__inv_2
vlevel_t8 level_t8 0 {(8 < floor(fine/16)) ? 0 : vdd}
xdrive_t8 level_t8 0 0 vddd vddd t8 sky130_fd_sc_hd__inv_2
vlevel_t9 level_t9 0 {(9 < floor(fine/16)) ? 0 : vdd}
xdrive_t9 level_t9 0 0 vddd vddd t9 sky130_fd_sc_hd__inv_2
vlevel_t10 level_t10 0 {(10 < floor(fine/16)) ? 0 : vdd}
xdrive_t10 level_t10 0 0 vddd vddd t10 sky130_fd_sc_hd__inv_2
vlevel_t11 level_t11 0 {(11 < floor(fine/16)) ? 0 : vdd}
xdrive_t11 level_t11 0 0 vddd vddd t11 sky130_fd_sc_hd__inv_2
vlevel_t12 level_t12 0 {(12 < floor(fine/16)) ? 0 : vdd}
xdrive_t12 level_t12 0 0 vddd vddd t12 sky130_fd_sc_hd__inv_2
vlevel_t13 level_t13 0 {(13 < floor(fine/16)) ? 0 : vdd}
xdrive_t13 level_t13 0 0 vddd vddd t13 sky130_fd_sc_hd__inv_2
vlevel_t14 level_t14 0 {(14 < floor(fine/16)) ? 0 : vdd}
xdrive_t14 level_t14 0 0 vddd vddd t14 sky130_fd_sc_hd__inv_2
vlevel_t15 level_t15 0 {(15 < floor(fine/16)) ? 0 : vdd}
xdrive_t15 level_t15 0 0 vddd vddd t15 sky130_fd_sc_hd__inv_2
vlevel_t16 level_t16 0 {(16 < floor(fine/16)) ? 0 : vdd}
xdrive_t16 level_t16 0 0 vddd vddd t16 sky130_fd_sc_hd__inv_2
vlevel_t17 level_t17 0 {(17 < floor(fine/16)) ? 0 : vdd}
xdrive_t17 level_t17 0 0 vddd vddd t17 sky130_fd_sc_hd__inv_2
vlevel_t18 level_t18 0 {(18 < floor(fine/16)) ? 0 : vdd}
xdrive_t18 level_t18 0 0 vddd vddd t18 sky130_fd_sc_hd__inv_2
vlevel_t19 level_t19 0 {(19 < floor(fine/16)) ? 0 : vdd}
xdrive_t19 level_t19 0 0 vddd vddd t19 sky130_fd_sc_hd__inv_2
vlevel_t20 level_t20 0 {(20 < floor(fine/16)) ? 0 : vdd}
xdrive_t20 level_t20 0 0 vddd vddd t20 sky130_fd_sc_hd__inv_2
vlevel_t21 level_t21 0 {(21 < floor(fine/16)) ? 0 : vdd}
xdrive_t21 level_t21 0 0 vddd vddd t21 sky130_fd_sc_hd__inv_2
vlevel_t22 level_t22 0 {(22 < floor(fine/16)) ? 0 : vdd}
xdrive_t22 level_t22 0 0 vddd vddd t22 sky130_fd_sc_hd__inv_2
vlevel_t23 level_t23 0 {(23 < floor(fine/16)) ? 0 : vdd}
xdrive_t23 level_t23 0 0 vddd vddd t23 sky130_fd_sc_hd__inv_2
vlevel_t24 level_t24 0 {(24 < floor(fine/16)) ? 0 : vdd}
xdrive_t24 level_t24 0 0 vddd vddd t24 sky130_fd_sc_hd__inv_2
vlevel_t25 level_t25 0 {(25 < floor(fine/16)) ? 0 : vdd}
xdrive_t25 level_t25 0 0 vddd vddd t25 sky130_fd_sc_hd__inv_2
vlevel_t26 level_t26 0 {(26 < floor(fine/16)) ? 0 : vdd}
xdrive_t26 level_t26 0 0 vddd vddd t26 sky130_fd_sc_hd__inv_2
vlevel_t27 level_t27 0 {(27 < floor(fine/16)) ? 0 : vdd}
xdrive_t27 level_t27 0 0 vddd vddd t27 sky130_fd_sc_hd__inv_2
vlevel_t28 level_t28 0 {(28 < floor(fine/16)) ? 0 : vdd}
xdrive_t28 level_t28 0 0 vddd vddd t28 sky130_fd_sc_hd__inv_2
vlevel_t29 level_t29 0 {(29 < floor(fine/16)) ? 0 : vdd}
xdrive_t29 level_t29 0 0 vddd vddd t29 sky130_fd_sc_hd__inv_2
vlevel_t30 level_t30 0 {(30 < floor(fine/16)) ? 0 : vdd}
xdrive_t30 level_t30 0 0 vddd vddd t30 sky130_fd_sc_hd__inv_2
vlevel_b0 level_b0 0 {vdd - vdd*(floor(fine/1)-2*floor(fine/2))}
xdrive_b0 level_b0 0 0 vddd vddd b0 sky130_fd_sc_hd__inv_2
vlevel_b1 level_b1 0 {vdd - vdd*(floor(fine/2)-2*floor(fine/4))}
xdrive_b1 level_b1 0 0 vddd vddd b1 sky130_fd_sc_hd__inv_2
vlevel_b2 level_b2 0 {vdd - vdd*(floor(fine/4)-2*floor(fine/8))}
xdrive_b2 level_b2 0 0 vddd vddd b2 sky130_fd_sc_hd__inv_2
vlevel_b3 level_b3 0 {vdd - vdd*(floor(fine/8)-2*floor(fine/16))}
xdrive_b3 level_b3 0 0 vddd vddd b3 sky130_fd_sc_hd__inv_2
vlevel_d0 level_d0 0 {(0 < dither) ? 0 : vdd}
xdrive_d0 level_d0 0 0 vddd vddd d0 sky130_fd_sc_hd__inv_2
vlevel_d1 level_d1 0 {(1 < dither) ? 0 : vdd}
xdrive_d1 level_d1 0 0 vddd vddd d1 sky130_fd_sc_hd__inv_2
vlevel_d2 level_d2 0 {(2 < dither) ? 0 : vdd}
xdrive_d2 level_d2 0 0 vddd vddd d2 sky130_fd_sc_hd__inv_2

* oscillator with its coil
xdco tank_p tank_n vbp en c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 d0 d1 d2 vdda 0 dco

* next stage input: the divide-by-2 clock coupling, 200 fF of MIM into two 40 um lvt clock gates a side at 0.6 of the supply (fed from vddd here, so power_mw holds the oscillator alone)
xload_cap_p tank_p load_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload_cap_n tank_n load_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload_top vddd load_cm 0 sky130_fd_pr__res_high_po w=0.35 l=14
xload_bottom load_cm 0 0 sky130_fd_pr__res_high_po w=0.35 l=22
xload_feed_p load_cm load_p 0 sky130_fd_pr__res_high_po w=0.35 l=10
xload_feed_n load_cm load_n 0 sky130_fd_pr__res_high_po w=0.35 l=10
xload_gate_p 0 load_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_gate_n 0 load_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
cload_wire_p tank_p 0 10f
cload_wire_n tank_n 0 10f

* kick
* A held differential start-up offset. A larger kick stalls the operating point solver.
.ic v(tank_p)=0.9 v(tank_n)=0.6

.control
let band_top = vector(64)
let band_bottom = vector(64)

* every coarse band at both fine ends
let code = 0
while code < 64
  alterparam coarse = $&code
  foreach word 0 511
    alterparam fine = $word
    reset
    tran 6p 4.6n 0 6p
    let vdiff = v(tank_p) - v(tank_n)
    meas tran t_first when vdiff=0 rise=1 td=1.8n
    meas tran t_last when vdiff=0 rise=7 td=1.8n
    if $word = 0
      let const.band_top[code] = 6/(t_last - t_first)
    else
      let const.band_bottom[code] = 6/(t_last - t_first)
    end
    destroy all
  end
  let code = code + 1
end
setplot const
print band_top band_bottom

* range and overlap
let f_low_ghz = vecmin(band_bottom)/1e9
let f_high_ghz = vecmax(band_top)/1e9
let band_overlap_pct = 1000
let code = 0
while code < 63
  let next = code + 1
  let overlap = band_top[next] - band_bottom[code]
  let width = band_top[code] - band_bottom[code]
  let width_next = band_top[next] - band_bottom[next]
  if width_next > width
    let width = width_next
  end
  let share = 100*overlap/width
  if share < band_overlap_pct
    let band_overlap_pct = share
  end
  let code = code + 1
end
print f_low_ghz f_high_ghz band_overlap_pct

* band nearest the middle channel
let target = 2.935e9
let tune_coarse = 0
let best_gap = 1e12
let code = 0
while code < 64
  let gap = abs((band_top[code] + band_bottom[code])/2 - target)
  if gap < best_gap
    let best_gap = gap
    let tune_coarse = code
  end
  let code = code + 1
end
let tune_fine = floor(511*(band_top[tune_coarse] - target)/(band_top[tune_coarse] - band_bottom[tune_coarse]) + 0.5)
print tune_coarse tune_fine
alterparam coarse = $&tune_coarse

* fine gain, swing and power near mid range
* Bias lengths 17.5 um and 0.95 um give 0.53 and 1.97 times the stand-in's typical 50 uA.
compose mid_words values 192 320 256 256 256
compose mid_lengths values 6.5 6.5 6.5 17.5 0.95
let mid_freq = vector(5)
let mid_swing = vector(5)
let mid_power = vector(5)
let point = 0
while point < 5
  let word = mid_words[point]
  let length = mid_lengths[point]
  alterparam fine = $&word
  alterparam bias_length = $&length
  reset
  tran 6p 4.6n 0 6p
  let vdiff = v(tank_p) - v(tank_n)
  let supply_power = -v(vdda_pin)*i(vsup_a)
  meas tran t_first when vdiff=0 rise=1 td=1.8n
  meas tran t_last when vdiff=0 rise=7 td=1.8n
  meas tran swing pp vdiff from=1.8n to=4.6n
  meas tran power avg supply_power from=1.8n to=4.6n
  let const.mid_freq[point] = 6/(t_last - t_first)
  let const.mid_swing[point] = swing
  let const.mid_power[point] = power
  destroy all
  let point = point + 1
end
setplot const
print mid_freq mid_swing mid_power
let kfine_khz = (mid_freq[1] - mid_freq[0])/128/1e3
let swing_v = mid_swing[2]
let power_mw = mid_power[2]*1e3
let swing_low_bias_v = mid_swing[3]
let swing_high_bias_v = mid_swing[4]
let power_high_bias_mw = mid_power[4]*1e3
print kfine_khz swing_v power_mw swing_low_bias_v swing_high_bias_v power_high_bias_mw
rusage
.endc
.end
