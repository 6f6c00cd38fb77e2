* bbpd bench: sign, input offset and metastable window of the bang-bang detector
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/package.spice
.include spice/decap_mos.spice
.include spice/bbpd.spice

.param vdd=1.8
.param tdel=0
.param prime=0
.param tpair=0

* supplies, the detector on its own pin to measure its power
vsup_d vddq_pin 0 {vdd}
xpkg_d vddq_pin vddq vss package_supply
xgnd vss 0 package_ground
vsup_x vddx_pin 0 {vdd}
xpkg_x vddx_pin vddx 0 package_supply

* reference clock, 50 ohm source with 150 ps edges, squared by kit inverters
vref ref_src 0 pulse(0 {vdd} 4.9n 150p 150p 4.85n 10n)
rref ref_src ref_in 50
xclk1 ref_in 0 0 vddx vddx clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vddx vddx clk sky130_fd_sc_hd__inv_4

* Feedback edge pair. The buffer's rise and fall delays differ by tens of ps, so d_n is
* shifted by tpair to make both outputs cross together, as the DTC's outputs do.
* A priming pulse (prime=1) sets the latch to early in the first cycle, so a late decision
* in the second cycle has to flip it.
vdp dp_src 0 pwl(0 0 3n 0 3.1n {prime*vdd} 8n {prime*vdd} 8.1n 0
+ {15e-9+tdel} 0 {15.1e-9+tdel} {vdd} {20.5e-9+tdel} {vdd} {20.6e-9+tdel} 0)
vdn dn_src 0 pwl(0 {vdd} {3e-9+tpair} {vdd} {3.1e-9+tpair} {vdd-prime*vdd} {8e-9+tpair} {vdd-prime*vdd}
+ {8.1e-9+tpair} {vdd} {15e-9+tdel+tpair} {vdd} {15.1e-9+tdel+tpair} 0 {20.5e-9+tdel+tpair} 0
+ {20.6e-9+tdel+tpair} {vdd})
xbuf_p dp_src 0 0 vddx vddx d_p sky130_fd_sc_hd__buf_4
xbuf_n dn_src 0 0 vddx vddx d_n sky130_fd_sc_hd__buf_4

xdut clk d_p d_n early late vddq vss bbpd

* loads: the logic's flops, clocked on the falling edge of clk
xclk_n clk 0 0 vddx vddx clk_n sky130_fd_sc_hd__inv_1
xff_e clk_n early 0 0 vddx vddx q_early sky130_fd_sc_hd__dfxtp_1
xff_l clk_n late 0 0 vddx vddx q_late sky130_fd_sc_hd__dfxtp_1

.options method=trap reltol=1e-4

.control
set num_threads=1

* align d_n with d_p, then take the skew of the pair against clk, both at tdel=0
alterparam tdel=0
alterparam prime=0
alterparam tpair=0
reset
tran 10p 24n
let vh = v(vddq_pin)[0] / 2
meas tran tdp when v(d_p)=$&vh rise=1 td=9.5n
meas tran tdn when v(d_n)=$&vh fall=1 td=9.5n
set m_pair = "$&tdp - $&tdn"
setplot const
destroy all
let tp = $m_pair
alterparam tpair = $&tp
reset
tran 10p 24n
let vh = v(vddq_pin)[0] / 2
meas tran tclk when v(clk)=$&vh rise=2
meas tran tdp when v(d_p)=$&vh rise=1 td=9.5n
meas tran tdn when v(d_n)=$&vh fall=1 td=9.5n
set m_skew = "($&tdp + $&tdn) / 2 - $&tclk"
set m_left = "$&tdp - $&tdn"
setplot const
destroy all
let skew = $m_skew
let pair_left_ps = ($m_left) * 1e12
echo "pair skew after alignment $&pair_left_ps ps"

* coarse sweep over the pulse, then fine steps around zero (ps), then bisection
* (a negative entry needs its parentheses, or compose subtracts it from the one before)
compose targets values (-5000) (-1000) (-100) (-10) (-3) (-1) (-0.5) 0 0.5 1 3 10 100 1000 5000
let n_list = length(targets)
let n_total = n_list + 12
let i = 0
let lo_t = -1e6
let hi_t = 1e6
let max_not_late = -1e6
let min_not_early = 1e6
let sign_errors = 0
let power_mw = 0

while i < n_total
  if i < n_list
    let target = targets[i]
  else
    let target = (lo_t + hi_t) / 2
  end
  let td = target * 1e-12 - skew
  let pr = 0
  if target > 0
    let pr = 1
  end
  alterparam tdel = $&td
  alterparam prime = $&pr
  reset
  tran 10p 24n

  * second clock cycle: edge times, decision at the falling edge, power
  let vh = v(vddq_pin)[0] / 2
  meas tran tclk when v(clk)=$&vh rise=2
  meas tran tdp when v(d_p)=$&vh rise=1 td=9.5n
  meas tran tdn when v(d_n)=$&vh fall=1 td=9.5n
  meas tran vearly find v(early) when v(clk)=$&vh fall=2
  meas tran vlate find v(late) when v(clk)=$&vh fall=2
  meas tran vrail find v(vddq) when v(clk)=$&vh fall=2
  meas tran isup avg i(vsup_d) from=14n to=24n
  meas tran vpin avg v(vddq_pin) from=14n to=24n
  set m_off = "($&tdp + $&tdn) / 2 - $&tclk"
  set m_fe = "$&vearly / $&vrail"
  set m_fl = "$&vlate / $&vrail"
  set m_pw = "-1e3 * $&isup * $&vpin"
  setplot const
  destroy all
  let moff = $m_off
  let fe = $m_fe
  let fl = $m_fl

  let cls = 0
  if fe > 0.9
    if fl < 0.1
      let cls = 1
    end
  end
  if fl > 0.9
    if fe < 0.1
      let cls = -1
    end
  end

  * brackets kept in source offsets, which are exact, rather than the measured ones,
  * which carry a few tenths of a ps of interpolation error
  if cls = 1
    if target > lo_t
      let lo_t = target
    end
  end
  if cls = -1
    if target < hi_t
      let hi_t = target
    end
  end
  if cls >= 0
    if target > max_not_late
      let max_not_late = target
    end
  end
  if cls <= 0
    if target < min_not_early
      let min_not_early = target
    end
  end

  if abs(moff) >= 1e-12
    if moff * cls >= 0
      let sign_errors = sign_errors + 1
    end
  end
  if target = 1000
    let power_mw = $m_pw
  end
  let moff_ps = moff * 1e12
  echo "step $&i target $&target ps offset $&moff_ps ps decision $&cls"

  * stop refining on an unsettled decision, or when the decisions overlap (hysteresis),
  * because the window then comes from the spread and not from the bracket
  if i >= n_list - 1
    if cls = 0
      let i = n_total
    end
    if lo_t > hi_t
      let i = n_total
    end
  end
  let i = i + 1
end

let offset_ps = (lo_t + hi_t) / 2
let window_ps = hi_t - lo_t
let spread_ps = max_not_late - min_not_early
if spread_ps > window_ps
  let window_ps = spread_ps
end
echo "offset_ps = $&offset_ps"
echo "window_ps = $&window_ps"
echo "sign_errors = $&sign_errors"
echo "power_mw = $&power_mw"
.endc

.end
