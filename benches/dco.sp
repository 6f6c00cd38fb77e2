* plumb-edge DCO bench: band edges and overlaps, fine gain, swing, power and the tail filter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/dco_core.spice
.include ../spice/cap_bank_coarse.spice
.include ../spice/cap_bank_fine.spice
.include ../spice/decap_mos.spice
.include ../spice/plumb_edge.spice
.include package.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.options method=trap
.param coarse=32 fine=256 dither=0 bypass=0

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
xbias bias_en vbn vbp_bias vdda vss bias
* vbn feeds the CML and converter tails in the chip, about 40 unit gates
xload_vbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ammeter and AC probe between the bias cell and the oscillator
vprobe vbp_bias vbp dc 0 ac 1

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
* tail filter corner, bypassed and not
ac dec 20 1k 1g
let gain = abs(v(xdco.xcore.gate)/v(vbp))
meas ac tail_corner when gain=0.7071 fall=1
let tail_corner_khz = tail_corner/1e3
print tail_corner_khz
destroy all
alterparam bypass = 1
reset
ac dec 20 1k 1g
let gain = abs(v(xdco.xcore.gate)/v(vbp))
meas ac bypass_corner when gain=0.7071 fall=1
let bypass_corner_mhz = bypass_corner/1e6
print bypass_corner_mhz
destroy all
alterparam bypass = 0

* band table points
* 1/f^2 is linear in tank capacitance, so the band tops follow from code 0 and the six single bits,
* and the fine span from both ends at codes 0 and 63. Codes 31, 32 and 63 are measured outright,
* because the carry into the MSB is where binary weights go wrong. Code 31 checks the fit.
compose point_codes values 0 0 1 2 4 8 16 32 63 63 31 31 32
compose point_words values 0 511 0 0 0 0 0 0 0 511 0 511 511
let point_freq = vector(13)
let point = 0
while point < 13
  let code = point_codes[point]
  let word = point_words[point]
  alterparam coarse = $&code
  alterparam fine = $&word
  reset
  tran 6p 4.6n 0 6p
  let vdiff = v(tank_p) - v(tank_n)
  meas tran t_first when vdiff=0 rise=1 td=1.8n
  meas tran t_last when vdiff=0 rise=7 td=1.8n
  let const.point_freq[point] = 6/(t_last - t_first)
  destroy all
  let point = point + 1
end
setplot const
print point_codes point_words point_freq

* band tops and spans from the fit
* The tops take a small square term, y = y0 + S + a S^2 in the bits' sum S, because the bits add a
* little more together than alone. a and the bit weights are solved together from code 63.
let y = 1/(point_freq*point_freq)
let y0 = y[0]
let single = vector(6)
let bit_weight = vector(6)
let k = 0
while k < 6
  let single[k] = y[k + 2] - y0
  let bit_weight[k] = single[k]
  let k = k + 1
end
let full = y[8] - y0
let square = 0
let pass = 0
while pass < 40
  let square = (full - (6*mean(bit_weight)))/((6*mean(bit_weight))*(6*mean(bit_weight)))
  let bit_weight = (sqrt(1 + 4*square*single) - 1)/(2*square)
  let pass = pass + 1
end
let sum_32 = bit_weight[5]
let sum_63 = (6*mean(bit_weight))
let span_0 = y[1] - y0
let span_32 = y[12] - y[7]
let span_63 = y[9] - y[8]
let band_top = vector(64)
let band_bottom = vector(64)
let code = 0
while code < 64
  let rest = code
  let total = 0
  let k = 5
  let weight = 32
  while k >= 0
    if rest >= weight
      let total = total + bit_weight[k]
      let rest = rest - weight
    end
    let k = k - 1
    let weight = weight/2
  end
  let top = y0 + total + square*total*total
  let span = span_0*(total - sum_32)*(total - sum_63)/(sum_32*sum_63)
  let span = span + span_32*total*(total - sum_63)/(sum_32*(sum_32 - sum_63))
  let span = span + span_63*total*(total - sum_32)/(sum_63*(sum_63 - sum_32))
  let band_top[code] = 1/sqrt(top)
  let band_bottom[code] = 1/sqrt(top + span)
  let code = code + 1
end

* fit against code 31, which is measured and then replaces it
let errors = vector(2)
let errors[0] = band_top[31]/point_freq[10] - 1
let errors[1] = band_bottom[31]/point_freq[11] - 1
let band_fit_error_pct = 100*vecmax(abs(errors))
let band_top[31] = point_freq[10]
let band_bottom[31] = point_freq[11]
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
print f_low_ghz f_high_ghz band_overlap_pct band_fit_error_pct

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
compose mid_words values 192 320 256
let mid_freq = vector(3)
let mid_swing = vector(3)
let mid_power = vector(3)
let point = 0
while point < 3
  let word = mid_words[point]
  alterparam fine = $&word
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
let f_mid_ghz = mid_freq[2]/1e9
let swing_v = mid_swing[2]
let power_mw = mid_power[2]*1e3
print kfine_khz f_mid_ghz swing_v power_mw

* bias spread, as at the crossings of the supply, temperature and resistor ranges
* The bias resistor is scaled by 1.37 and 0.71, which moves the current to about 0.53 and 1.97 times.
compose spread_scale values 1.374 0.712
let spread_swing = vector(2)
let spread_power = vector(2)
let point = 0
while point < 2
  reset
  let scale = spread_scale[point]
  let body = @r.xbias.xr_deg.rbody[resistance]*scale
  let head = @r.xbias.xr_deg.rhead[resistance]*scale
  alter r.xbias.xr_deg.rbody resistance = $&body
  alter r.xbias.xr_deg.rhead resistance = $&head
  tran 6p 4.6n 0 6p
  let vdiff = v(tank_p) - v(tank_n)
  let supply_power = -v(vdda_pin)*i(vsup_a)
  meas tran swing pp vdiff from=1.8n to=4.6n
  meas tran power avg supply_power from=1.8n to=4.6n
  let const.spread_swing[point] = swing
  let const.spread_power[point] = power
  destroy all
  let point = point + 1
end
setplot const
let swing_low_bias_v = spread_swing[0]
let swing_high_bias_v = spread_swing[1]
let power_high_bias_mw = spread_power[1]*1e3
print swing_low_bias_v swing_high_bias_v power_high_bias_mw

shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
