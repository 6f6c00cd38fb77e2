* bias bench: power-up, enable and unit mirror currents of the bias generator
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/package.spice
.include spice/decap_mos.spice
.include spice/bias.spice

.param vdd=1.8

* supplies ramp up over 1 us, then en rises at 3 us
vsup_a vdda_pin 0 pwl(0 0 1u {vdd})
xpkg_a vdda_pin vdda vss package_supply
xgnd vss 0 package_ground
vsup_d vddd_pin 0 pwl(0 0 1u {vdd})
xpkg_d vddd_pin vddd 0 package_supply
ven en_src 0 pwl(0 0 3u 0 3.001u {vdd})
xen en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

xdut en vbn vbp vdda vss bias

* unit mirrors with their drains held at mid-rail, and the consumers' decoupling
vmeas_n drain_n 0 {vdd/2}
xunit_n drain_n vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeas_p drain_p 0 {vdd/2}
xunit_p drain_p vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdec_n vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec_p vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.options method=trap reltol=1e-4

.control
set num_threads=1
tran 2n 8u

* off current with the supply up and en low, then 2 us after en and at the end
meas tran i_off_n find i(vmeas_n) at=2.9u
meas tran i_start_n find i(vmeas_n) at=5u
meas tran i_final_n avg i(vmeas_n) from=7.5u to=8u
meas tran i_final_p avg i(vmeas_p) from=7.5u to=8u
meas tran isup avg i(vsup_a) from=7.5u to=8u
meas tran vpin avg v(vdda_pin) from=7.5u to=8u

let i_n = -i_final_n
let i_p = i_final_p
let start_ok = 0
if -i_start_n > 0.95 * i_n
  if i_n > 25e-6
    let start_ok = 1
  end
end
let i_unit_n_ua = i_n * 1e6
let i_unit_p_ua = i_p * 1e6
let i_off_ua = abs(i_off_n) * 1e6
* the unit PMOS draws from vdda too, so it is taken out of the block's power
let power_mw = (-isup - i_p) * vpin * 1e3
echo "i_unit_ua = $&i_unit_n_ua"
echo "i_unit_ua = $&i_unit_p_ua"
echo "i_off_ua = $&i_off_ua"
echo "start_ok = $&start_ok"
echo "power_mw = $&power_mw"
.endc

.end
