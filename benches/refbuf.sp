* refbuf bench: delay, duty cycle, input slope and power of the reference buffer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/package.spice
.include spice/decap_mos.spice
.include spice/ref_buffer.spice
.include spice/bbpd.spice

.param vdd=1.8

* supplies, the buffer on its own pin to measure its power
vsup_d vddq_pin 0 {vdd}
xpkg_d vddq_pin vddq vss package_supply
xgnd vss 0 package_ground
vsup_x vddx_pin 0 {vdd}
xpkg_x vddx_pin vddx 0 package_supply

* 100 MHz reference, 1.8 V square from 50 ohm with 150 ps edges
* The source sits at mid-rail for the operating point, so the coupling cap starts charged
* as it would be after a long run and the first cycles are already centred.
vref ref_src 0 pwl(0 {vdd/2} 2n {vdd/2} 2.075n 0 7n 0 7.15n {vdd} 12n {vdd} 12.15n 0 17n 0 r=7n)
rref ref_src ref_in 50

xdut ref_in clk_ref vddq vss ref_buffer

* loads: the detector's clock input and the root of the logic's clock tree
xbbpd clk_ref d_p d_n early late vddx vss bbpd
vdp d_p 0 0
vdn d_n 0 {vdd}
xroot clk_ref 0 0 vddx vddx clk_logic sky130_fd_sc_hd__clkinv_4
cwire clk_ref 0 15f

.options method=trap reltol=1e-4

.control
set num_threads=1
tran 10p 80n

let vh = v(vddq_pin)[0] / 2
let vtrip = v(xdut.sq_in)[0]
meas tran t_in when v(ref_in)=$&vh rise=1 td=50n
meas tran t_rise when v(clk_ref)=$&vh rise=1 td=50n
meas tran t_fall when v(clk_ref)=$&vh fall=1 td=50n
meas tran t_next when v(clk_ref)=$&vh rise=2 td=50n
let dsq = deriv(v(xdut.sq_in))
meas tran slope find dsq when v(xdut.sq_in)=$&vtrip rise=1 td=50n
meas tran isup avg i(vsup_d) from=50n to=80n
meas tran vpin avg v(vddq_pin) from=50n to=80n

let delay_ps = (t_rise - t_in) * 1e12
let high = t_fall - t_rise
if high < 0
  let high = high + (t_next - t_rise)
end
let duty_pct = 100 * high / (t_next - t_rise)
let slope_v_per_ps = slope * 1e-12
let power_mw = -isup * vpin * 1e3
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "slope_v_per_ps = $&slope_v_per_ps"
echo "power_mw = $&power_mw"
.endc

.end
