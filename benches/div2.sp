* div2 bench: CML divide-by-2 with its lane buffers and phase converters, driven like the tank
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
xgnd vss 0 package_ground

* zero-volt monitors, one per block branch
vmon_div vdda vdda_div 0
vmon_buf vdda vdda_buf 0
vmon_conv vddd vddd_conv 0

* the bias cell itself, enabled from the vddd rail
xbias vddd vbn vbp vdda vss bias

* tank stand-in: a differential sine at mid-supply, 1.0 V differential peak-to-peak,
* through 100 ohm per side, near the tank's own impedance at resonance
vtank_p src_p 0 sin({vdd/2} 0.25 {fdco} 0 0 0)
vtank_n src_n 0 sin({vdd/2} 0.25 {fdco} 0 0 180)
rsrc_p src_p tank_p 100
rsrc_n src_n tank_n 100

* device under test
xdiv tank_p tank_n i_p i_n q_p q_n vbn vdda_div vss div2_cml

* lane buffers into 200 fF
xbuf_i i_p i_n out_i_p out_i_n vbn vdda_buf vss cml_buffer
xbuf_q q_p q_n out_q_p out_q_n vbn vdda_buf vss cml_buffer
cl_i_p out_i_p vss 200f
cl_i_n out_i_n vss 200f
cl_q_p out_q_p vss 200f
cl_q_n out_q_n vss 200f

* four phase converters
xconv0 i_p i_n ph0 vbn vddd_conv vss cml_to_cmos
xconv1 q_p q_n ph1 vbn vddd_conv vss cml_to_cmos
xconv2 i_n i_p ph2 vbn vddd_conv vss cml_to_cmos
xconv3 q_n q_p ph3 vbn vddd_conv vss cml_to_cmos

* phase loads: a counter or selector clock input and its wire
xld0 ph0 vss vss vddd vddd ld0 sky130_fd_sc_hd__inv_2
xld1 ph1 vss vss vddd vddd ld1 sky130_fd_sc_hd__inv_2
xld2 ph2 vss vss vddd vddd ld2 sky130_fd_sc_hd__inv_2
xld3 ph3 vss vss vddd vddd ld3 sky130_fd_sc_hd__inv_2
cwire0 ph0 vss 5f
cwire1 ph1 vss 5f
cwire2 ph2 vss 5f
cwire3 ph3 vss 5f

* known start: I and Q low while tank_p rises at t = 0, so ph0 rises first
.ic v(i_p)=1.3 v(i_n)=1.8 v(q_p)=1.3 v(q_n)=1.8

.options method=trap

.control
set num_threads=1
set noaskquit

* 2.94 GHz: every figure
alterparam fdco=2.94e9
reset
let fin = 2.94e9
let tdco = 1/fin
let tstep = tdco/50
let tstop = 60*tdco
tran $&tstep $&tstop 0 $&tstep
let v_i = v(i_p) - v(i_n)
let v_tank = v(tank_p) - v(tank_n)

let vh = v(vddd_pin)[0]/2
let vsupply = v(vdda_pin)[0]
let tstart = 36*tdco
let tend = 56*tdco

* division check over ten output cycles
let t_out_a = -1
let t_out_b = -1
meas tran t_out_a when v_i=0 rise=7
meas tran t_out_b when v_i=0 rise=17
let div_ok_2g94 = abs((t_out_b - t_out_a)/10 - 2*tdco) lt 0.01*tdco
print div_ok_2g94

* phase spacing after settling
let t0 = -1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t0 when v(ph0)=vh rise=20
meas tran t1 when v(ph1)=vh rise=1 td=t0
meas tran t2 when v(ph2)=vh rise=1 td=t1
meas tran t3 when v(ph3)=vh rise=1 td=t2
meas tran t4 when v(ph0)=vh rise=1 td=t3
let spacing = vector(4)
let spacing[0] = t1 - t0
let spacing[1] = t2 - t1
let spacing[2] = t3 - t2
let spacing[3] = t4 - t3
let phase_spacing_min_ps = 1e12*minimum(spacing)
let phase_spacing_max_ps = 1e12*maximum(spacing)
print phase_spacing_min_ps phase_spacing_max_ps

* delay from the triggering tank crossing to each phase, taken as the latch delay
* (under one DCO period) plus the converter delay, so neither wraps at the slow corner
let v_q = v(q_p) - v(q_n)
let t_cross = -1
let t_i_rise = -1
let t_i_fall = -1
let t_q_rise = -1
let t_q_fall = -1
meas tran t_cross when v_tank=0 rise=20
meas tran t_i_rise when v_i=0 rise=15
meas tran t_q_rise when v_q=0 rise=15
meas tran t_i_fall when v_i=0 fall=15
meas tran t_q_fall when v_q=0 fall=15
let t_ph0 = -1
let t_ph1 = -1
let t_ph2 = -1
let t_ph3 = -1
meas tran t_ph0 when v(ph0)=vh rise=1 td=t_i_rise
meas tran t_ph1 when v(ph1)=vh rise=1 td=t_q_rise
meas tran t_ph2 when v(ph2)=vh rise=1 td=t_i_fall
meas tran t_ph3 when v(ph3)=vh rise=1 td=t_q_fall
let latch_i_rise = (t_i_rise - t_cross) - tdco*floor((t_i_rise - t_cross)/tdco)
let latch_q_rise = (t_q_rise - t_cross - tdco/2) - tdco*floor((t_q_rise - t_cross - tdco/2)/tdco)
let latch_i_fall = (t_i_fall - t_cross) - tdco*floor((t_i_fall - t_cross)/tdco)
let latch_q_fall = (t_q_fall - t_cross - tdco/2) - tdco*floor((t_q_fall - t_cross - tdco/2)/tdco)
let latch_delay_ps = 1e12*latch_i_rise
let conv_delay_ps = 1e12*(t_ph0 - t_i_rise)
let delay_ph0_ps = 1e12*(latch_i_rise + t_ph0 - t_i_rise)
let delay_ph1_ps = 1e12*(latch_q_rise + t_ph1 - t_q_rise)
let delay_ph2_ps = 1e12*(latch_i_fall + t_ph2 - t_i_fall)
let delay_ph3_ps = 1e12*(latch_q_fall + t_ph3 - t_q_fall)
print latch_delay_ps conv_delay_ps delay_ph0_ps delay_ph1_ps delay_ph2_ps delay_ph3_ps

* swings
let pp_buf = 0
let pp_div = 0
let pp_tank = 0
meas tran pp_buf pp v(out_i_p) from=tstart to=tend
meas tran pp_div pp v(i_p) from=tstart to=tend
meas tran pp_tank pp v_tank from=tstart to=tend
let cml_swing_mv = 1e3*pp_buf
let div_swing_mv = 1e3*pp_div
let tank_swing_diff_mv = 1e3*pp_tank
print cml_swing_mv div_swing_mv tank_swing_diff_mv

* power of each block at the supply pins
let i_div = 0
let i_buf = 0
let i_conv = 0
meas tran i_div avg i(vmon_div) from=tstart to=tend
meas tran i_buf avg i(vmon_buf) from=tstart to=tend
meas tran i_conv avg i(vmon_conv) from=tstart to=tend
let power_div_mw = 1e3*vsupply*i_div
let power_buf_mw = 1e3*vsupply*i_buf/2
let power_conv_mw = 1e3*vsupply*i_conv/4
print power_div_mw power_buf_mw power_conv_mw
let vbn_v = v(vbn)[0]
print vbn_v

* 2.5 GHz and 3.3 GHz: division only
alterparam fdco=2.5e9
reset
let fin = 2.5e9
let tdco = 1/fin
let tstep = tdco/50
let tstop = 40*tdco
tran $&tstep $&tstop 0 $&tstep
let v_i = v(i_p) - v(i_n)
let v_tank = v(tank_p) - v(tank_n)
let t_out_a = -1
let t_out_b = -1
meas tran t_out_a when v_i=0 rise=7
meas tran t_out_b when v_i=0 rise=17
let div_ok_2g5 = abs((t_out_b - t_out_a)/10 - 2*tdco) lt 0.01*tdco
print div_ok_2g5

alterparam fdco=3.3e9
reset
let fin = 3.3e9
let tdco = 1/fin
let tstep = tdco/50
let tstop = 40*tdco
tran $&tstep $&tstop 0 $&tstep
let v_i = v(i_p) - v(i_n)
let v_tank = v(tank_p) - v(tank_n)
let t_out_a = -1
let t_out_b = -1
meas tran t_out_a when v_i=0 rise=7
meas tran t_out_b when v_i=0 rise=17
let div_ok_3g3 = abs((t_out_b - t_out_a)/10 - 2*tdco) lt 0.01*tdco
print div_ok_3g3

shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
