* converter bench: edge offset of cml_to_cmos from twin converters on the divider's own outputs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/decap_mos.spice
.include spice/bias.spice
.include spice/div2_cml.spice
.include spice/cml_buffer.spice
.include spice/cml_to_cmos.spice
.include benches/package.spice

.param fdco=2.94e9

* supplies through the package
vsup_a vdda_pin 0 {vdd}
vsup_d vddd_pin 0 {vdd}
xpkg_a vdda_pin vdda vss package_supply
xpkg_d vddd_pin vddd vss package_supply
vgnd vss 0 0
vmon_conv vddd vddd_conv 0

* the bias cell itself, enabled from the vddd rail
xbias vddd vbn vbp vdda vss bias

* tank stand-in, 1.0 V differential peak-to-peak through 100 ohm a side
vtank_p src_p 0 sin({vdd/2} 0.25 {fdco} 0 0 0)
vtank_n src_n 0 sin({vdd/2} 0.25 {fdco} 0 0 180)
rsrc_p src_p tank_p 100
rsrc_n src_n tank_n 100

* divider and lane buffers
xdiv tank_p tank_n i_p i_n q_p q_n vbn vdda vss div2_cml
xbuf_i i_p i_n out_i_p out_i_n vbn vdda vss cml_buffer
xbuf_q q_p q_n out_q_p out_q_n vbn vdda vss cml_buffer
cl_i_p out_i_p vss 200f
cl_i_n out_i_n vss 200f
cl_q_p out_q_p vss 200f
cl_q_n out_q_n vss 200f

* the four converters as on the chip
xconv0 i_p i_n ph0 vbn vddd_conv vss cml_to_cmos
xconv1 q_p q_n ph1 vbn vddd_conv vss cml_to_cmos
xconv2 i_n i_p ph2 vbn vddd_conv vss cml_to_cmos
xconv3 q_n q_p ph3 vbn vddd_conv vss cml_to_cmos

* a twin of every converter on the same inputs
* The difference between twins holds the converters' own mismatch and none of the divider's.
xtwin0 i_p i_n tw0 vbn vddd_conv vss cml_to_cmos
xtwin1 q_p q_n tw1 vbn vddd_conv vss cml_to_cmos
xtwin2 i_n i_p tw2 vbn vddd_conv vss cml_to_cmos
xtwin3 q_n q_p tw3 vbn vddd_conv vss cml_to_cmos

* phase loads, a stand-in for three flop clocks and one clock inverter (about 24 fF)
xld0 ph0 vss vss vddd vddd ld0 sky130_fd_sc_hd__inv_4
xld1 ph1 vss vss vddd vddd ld1 sky130_fd_sc_hd__inv_4
xld2 ph2 vss vss vddd vddd ld2 sky130_fd_sc_hd__inv_4
xld3 ph3 vss vss vddd vddd ld3 sky130_fd_sc_hd__inv_4
xldt0 tw0 vss vss vddd vddd ldt0 sky130_fd_sc_hd__inv_4
xldt1 tw1 vss vss vddd vddd ldt1 sky130_fd_sc_hd__inv_4
xldt2 tw2 vss vss vddd vddd ldt2 sky130_fd_sc_hd__inv_4
xldt3 tw3 vss vss vddd vddd ldt3 sky130_fd_sc_hd__inv_4
cwire0 ph0 vss 15f
cwire1 ph1 vss 15f
cwire2 ph2 vss 15f
cwire3 ph3 vss 15f
cwiret0 tw0 vss 15f
cwiret1 tw1 vss 15f
cwiret2 tw2 vss 15f
cwiret3 tw3 vss 15f

* known start, ph0 first
.ic v(i_p)=1.3 v(i_n)=1.8 v(q_p)=1.3 v(q_n)=1.8

.options method=trap

.control
set num_threads=1
set noaskquit
let fin = 2.94e9
let tdco = 1/fin
let tstep = tdco/80
let tstop = 44*tdco
tran $&tstep $&tstop 0 $&tstep

let vdd_v = v(vddd_pin)[0]
let vh = vdd_v/2

* edges over 12 phase cycles, after 8 for the start
let cycles = 12
let t_first = 16*tdco
let twin_sum = vector(4)*0
let spacing_sum = vector(4)*0
let delay_sum = 0
let j = 0
while j lt cycles
  let t_s = t_first + 2*j*tdco
  let t0 = 0
  let t1 = 0
  let t2 = 0
  let t3 = 0
  let t4 = 0
  let u0 = 0
  let u1 = 0
  let u2 = 0
  let u3 = 0
  let ti = 0
  meas tran t0 when v(ph0)=vh rise=1 td=$&t_s
  meas tran t1 when v(ph1)=vh rise=1 td=$&t0
  meas tran t2 when v(ph2)=vh rise=1 td=$&t1
  meas tran t3 when v(ph3)=vh rise=1 td=$&t2
  meas tran t4 when v(ph0)=vh rise=1 td=$&t3
  let t_back = t0 - 0.6*tdco
  meas tran u0 when v(tw0)=vh rise=1 td=$&t_back
  let t_back = t1 - 0.6*tdco
  meas tran u1 when v(tw1)=vh rise=1 td=$&t_back
  let t_back = t2 - 0.6*tdco
  meas tran u2 when v(tw2)=vh rise=1 td=$&t_back
  let t_back = t3 - 0.6*tdco
  meas tran u3 when v(tw3)=vh rise=1 td=$&t_back
  let t_back = t0 - 0.9*tdco
  meas tran ti when v(i_p)=v(i_n) rise=1 td=$&t_back
  let twin_sum[0] = twin_sum[0] + u0 - t0
  let twin_sum[1] = twin_sum[1] + u1 - t1
  let twin_sum[2] = twin_sum[2] + u2 - t2
  let twin_sum[3] = twin_sum[3] + u3 - t3
  let spacing_sum[0] = spacing_sum[0] + t1 - t0
  let spacing_sum[1] = spacing_sum[1] + t2 - t1
  let spacing_sum[2] = spacing_sum[2] + t3 - t2
  let spacing_sum[3] = spacing_sum[3] + t4 - t3
  let delay_sum = delay_sum + t0 - ti
  let j = j + 1
end
let twin0_ps = 1e12*twin_sum[0]/cycles
let twin1_ps = 1e12*twin_sum[1]/cycles
let twin2_ps = 1e12*twin_sum[2]/cycles
let twin3_ps = 1e12*twin_sum[3]/cycles
let spacing_ps = 1e12*spacing_sum/cycles
let h_ps = 1e12*tdco/2
let spacing0_ps = spacing_ps[0]
let spacing1_ps = spacing_ps[1]
let spacing2_ps = spacing_ps[2]
let spacing3_ps = spacing_ps[3]
let spacing_error_ps = maximum(abs(spacing_ps - h_ps))
let delay_ps = 1e12*delay_sum/cycles

* converter power, eight converters
let t_from = t_first
let i_conv = 0
meas tran i_conv avg i(vmon_conv) from=$&t_from to=$&tstop
let power_each_mw = 1e3*vdd_v*i_conv/8

echo "twin0_ps = $&twin0_ps"
echo "twin1_ps = $&twin1_ps"
echo "twin2_ps = $&twin2_ps"
echo "twin3_ps = $&twin3_ps"
echo "spacing0_ps = $&spacing0_ps"
echo "spacing1_ps = $&spacing1_ps"
echo "spacing2_ps = $&spacing2_ps"
echo "spacing3_ps = $&spacing3_ps"
echo "spacing_error_ps = $&spacing_error_ps"
echo "delay_ps = $&delay_ps"
echo "power_each_mw = $&power_each_mw"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
