* phases bench: mmd_tspc and phase_select on the real phases, with the divider control switching after every fb edge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/decap_mos.spice
.include spice/bias.spice
.include spice/div2_cml.spice
.include spice/cml_buffer.spice
.include spice/cml_to_cmos.spice
.include spice/mmd_tspc.spice
.include spice/phase_select.spice
.include spice/window_counter.spice
.include benches/package.spice

.param fdco=3.0e9
* short_run=1 stops after ten fb edges, the first to come from every pointer, for mismatch samples
.param short_run=0
.csparam short_run={short_run}

* supplies through the package
vsup_a vdda_pin 0 {vdd}
vsup_d vddd_pin 0 {vdd}
vsup_l vddl_pin 0 {vdd}
xpkg_a vdda_pin vdda vss package_supply
xpkg_d vddd_pin vddd vss package_supply
xpkg_l vddl_pin vddl vss package_supply
xgnd vss 0 package_ground

* monitors
vmon_dut vddd vddd_dut 0
vmon_conv vddd vddd_conv 0

* the bias cell itself, enabled from the vddl rail
xbias vddl vbn vbp vdda vss bias

* tank stand-in, 1.0 V differential peak-to-peak through 100 ohm a side
vtank_p src_p 0 sin({vdd/2} 0.25 {fdco} 0 0 0)
vtank_n src_n 0 sin({vdd/2} 0.25 {fdco} 0 0 180)
rsrc_p src_p tank_p 100
rsrc_n src_n tank_n 100

* divide-by-2, lane buffers and converters
xdiv tank_p tank_n i_p i_n q_p q_n vbn vdda vss div2_cml
xbuf_i i_p i_n out_i_p out_i_n vbn vdda vss cml_buffer
xbuf_q q_p q_n out_q_p out_q_n vbn vdda vss cml_buffer
cl_i_p out_i_p vss 200f
cl_i_n out_i_n vss 200f
cl_q_p out_q_p vss 200f
cl_q_n out_q_n vss 200f
xconv0 i_p i_n ph0_drv vbn vddd_conv vss cml_to_cmos
xconv1 q_p q_n ph1_drv vbn vddd_conv vss cml_to_cmos
xconv2 i_n i_p ph2_drv vbn vddd_conv vss cml_to_cmos
xconv3 q_n q_p ph3_drv vbn vddd_conv vss cml_to_cmos

* phase line ammeters, for the charge each load takes
vload0 ph0_drv ph0 0
vload1 ph1_drv ph1 0
vload2 ph2_drv ph2 0
vload3 ph3_drv ph3 0

* devices under test
xcount ph0 modulus rstn tc mid vddd_dut vss mmd_tspc
xselect ph0 ph1 ph2 ph3 tc mid ptr0 ptr1 rstn fb vddd_dut vss phase_select
xwindow ph0 window clear n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 vddd_dut vss window_counter

* fb load: DTC input stage and the logic's clock buffer
xfb_dtc fb vss vss vddd vddd fb_dtc sky130_fd_sc_hd__inv_4
xfb_clk fb vss vss vddl vddl fb_clk sky130_fd_sc_hd__clkbuf_2
cw_fb fb vss 5f

* divider control in Icarus, clocked by fb
afb [fb] [fb_d] fb_adc
.model fb_adc adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1p fall_delay=1p)
astim [fb_d] [m_high_d m_low_d ptr1_d ptr0_d modulus_d rstn_d] stim
.model stim d_cosim simulation="ivlng" sim_args=["phases_stim.vvp"] delay=1p
adac [m_high_d m_low_d ptr1_d ptr0_d modulus_d rstn_d] [m_high m_low ptr1_s ptr0_s modulus_s rstn_s] ctl_dac
.model ctl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
rm_high m_high vss 100k
rm_low m_low vss 100k

* the logic's output buffers
xb_ptr0 ptr0_s vss vss vddl vddl ptr0 sky130_fd_sc_hd__buf_2
xb_ptr1 ptr1_s vss vss vddl vddl ptr1 sky130_fd_sc_hd__buf_2
xb_mod modulus_s vss vss vddl vddl modulus sky130_fd_sc_hd__buf_2
xb_rst rstn_s vss vss vddl vddl rstn sky130_fd_sc_hd__buf_2

* band search is idle: window low, count cleared
xb_win vss vss vss vddl vddl window sky130_fd_sc_hd__buf_2
xb_clear vddl vss vss vddl vddl clear sky130_fd_sc_hd__buf_2

* known start: I and Q low while tank_p rises, so ph0 rises first
.ic v(i_p)=1.3 v(i_n)=1.8 v(q_p)=1.3 v(q_n)=1.8
* fb starts high, as the latch holds it until reset clears it. Without this several mismatch samples find
* no operating point, because fb settles near the adc bridge's threshold and the analog and event
* solutions alternate. Starting it low gives a runt fb edge instead.
.ic v(fb)={vdd} v(xselect.set)=0

.options method=trap klu

.control
set num_threads=1
set noaskquit
shell iverilog -g2012 -o phases_stim.vvp $ROOT/tb/phases_stim.sv

let fin = 3.0e9
let tdco = 1/fin
let h = tdco/2
let tstep = tdco/50
let tstop = 300e-9
if short_run > 0
  let tstop = 107e-9
end
tran $&tstep $&tstop 0 $&tstep

let vdd_v = v(vddd_pin)[0]
let vh = vdd_v/2

* fb edges at three thresholds
let above_mid = v(fb) gt vh
let above_low = v(fb) gt 0.3*vdd_v
let above_high = v(fb) gt 0.7*vdd_v
let npts = length(above_mid)
let up_mid = above_mid[1,npts-1] - above_mid[0,npts-2]
let up_low = above_low[1,npts-1] - above_low[0,npts-2]
let up_high = above_high[1,npts-1] - above_high[0,npts-2]
let nfb = mean(up_mid gt 0.5)*length(up_mid)
let nfb_low = mean(up_low gt 0.5)*length(up_low)
let nfb_high = mean(up_high gt 0.5)*length(up_high)
let ntc = mean((v(tc)[1,npts-1] gt vh) - (v(tc)[0,npts-2] gt vh) gt 0.5)*(npts-1)
print nfb nfb_low nfb_high ntc

* reset release
let t_release = 0
meas tran t_release when v(rstn)=vh rise=1

* per-edge records
let tfb = vector(nfb)
let kfb = vector(nfb)
let i = 1
while i le nfb
  let t_edge = 0
  let p0 = 0
  let p1 = 0
  meas tran t_edge when v(fb)=vh rise=$&i
  let t_ptr = t_edge - 2*h
  meas tran p0 find v(ptr0) at=$&t_ptr
  meas tran p1 find v(ptr1) at=$&t_ptr
  let tfb[i-1] = t_edge
  let kfb[i-1] = (p0 gt vh) + 2*(p1 gt vh)
  let i = i + 1
end
let first_fb_ph0_cycles = floor((tfb[0] - t_release)/(2*tdco))

* count check, fb high time and pointer steps
let count_errors = 0
let runts = abs(nfb_low - nfb) + abs(nfb_high - nfb)
let fb_high_min = 1
let fb_high_max = 0
let steps_seen = vector(16)*0
let i = 1
while i lt nfb
  let t_this = tfb[i-1]
  let t_next = tfb[i]
  let t_look = t_next - 2*h
  let ml = 0
  let mh = 0
  let t_fall = 0
  meas tran ml find v(m_low) at=$&t_look
  meas tran mh find v(m_high) at=$&t_look
  meas tran t_fall when v(fb)=vh fall=1 td=$&t_this
  let m_asked = 57 + (ml gt vh) + 2*(mh gt vh)
  let m_seen = (t_next - t_this)/h
  if abs(m_seen - m_asked) gt 0.25
    let count_errors = count_errors + 1
  end
  let high_time = t_fall - t_this
  if high_time lt 1e-9
    let runts = runts + 1
  end
  let fb_high_min = min(fb_high_min, high_time)
  let fb_high_max = max(fb_high_max, high_time)
  let step_index = 4*kfb[i-1] + m_asked - 4*floor(m_asked/4)
  let steps_seen[step_index] = 1
  let i = i + 1
end
let pointer_steps = mean(steps_seen)*16
let fb_high_ns = 1e9*fb_high_min
let fb_high_max_ns = 1e9*fb_high_max

* retiming slack and ph to fb delay, edge by edge
* Each capture edge is the one the design intends, counted in half periods from the ph0 edge that launched tc.
let min_hop = 1
let delay_sum = vector(4)*0
let delay_count = vector(4)*0
let delay_min = vector(4)+1
let delay_max = vector(4)*0
let i = 1
while i le nfb
  let t_tc = 0
  let t_launch = 0
  meas tran t_tc when v(tc)=vh rise=$&i
  let t_search = t_tc - 4*h + 10e-12
  meas tran t_launch when v(ph0)=vh rise=1 td=$&t_search

  let c3 = 0
  let c2 = 0
  let c1 = 0
  let c0 = 0
  let c1b = 0
  let c3b = 0
  let d3 = 0
  let d2 = 0
  let d1 = 0
  let d0 = 0
  let t_s = t_launch + 2.5*h
  meas tran c3 when v(ph3)=vh rise=1 td=$&t_s
  meas tran d3 when v(xselect.s3)=vh rise=1 td=$&t_s
  let t_s = t_launch + 5.5*h
  meas tran c2 when v(ph2)=vh rise=1 td=$&t_s
  meas tran d2 when v(xselect.s2)=vh rise=1 td=$&t_s
  let t_s = t_launch + 8.5*h
  meas tran c1 when v(ph1)=vh rise=1 td=$&t_s
  meas tran d1 when v(xselect.s1)=vh rise=1 td=$&t_s
  let t_s = t_launch + 11.5*h
  meas tran c0 when v(ph0)=vh rise=1 td=$&t_s
  meas tran d0 when v(xselect.s0)=vh rise=1 td=$&t_s
  let t_s = t_launch + 12.5*h
  meas tran c1b when v(ph1)=vh rise=1 td=$&t_s
  let t_s = t_launch + 14.5*h
  meas tran c3b when v(ph3)=vh rise=1 td=$&t_s
  let hops = vector(6)
  let hops[0] = c3 - t_tc
  let hops[1] = c2 - d3
  let hops[2] = c1 - d2
  let hops[3] = c0 - d1
  let hops[4] = c1b - d1
  let hops[5] = c3b - d0
  let min_hop = min(min_hop, minimum(hops))

  * gate flop of the pointer in use
  let k = kfb[i-1]
  let t_s = t_launch + (15.5 + k)*h
  let t_gate = 0
  let t_dn = 0
  let t_w = t_launch + 12.5*h
  if k eq 0
    meas tran t_gate when v(ph0)=vh rise=1 td=$&t_s
    meas tran t_dn when v(xselect.dn0)=vh fall=1 td=$&t_w
  end
  if k eq 1
    meas tran t_gate when v(ph1)=vh rise=1 td=$&t_s
    meas tran t_dn when v(xselect.dn1)=vh fall=1 td=$&t_w
  end
  let t_w = t_launch + 14.5*h
  if k eq 2
    meas tran t_gate when v(ph2)=vh rise=1 td=$&t_s
    meas tran t_dn when v(xselect.dn2)=vh fall=1 td=$&t_w
  end
  if k eq 3
    meas tran t_gate when v(ph3)=vh rise=1 td=$&t_s
    meas tran t_dn when v(xselect.dn3)=vh fall=1 td=$&t_w
  end
  let min_hop = min(min_hop, t_gate - t_dn)
  let delay = tfb[i-1] - t_gate
  let delay_sum[k] = delay_sum[k] + delay
  let delay_count[k] = delay_count[k] + 1
  let delay_min[k] = min(delay_min[k], delay)
  let delay_max[k] = max(delay_max[k], delay)
  let i = i + 1
end
let min_hop_ps = 1e12*min_hop
let delay_mean = delay_sum/delay_count
let fb_delay_ph0_ps = 1e12*delay_mean[0]
let fb_delay_ph1_ps = 1e12*delay_mean[1]
let fb_delay_ph2_ps = 1e12*delay_mean[2]
let fb_delay_ph3_ps = 1e12*delay_mean[3]
let fb_delay_spread_ps = 1e12*(maximum(delay_mean) - minimum(delay_mean))
let fb_delay_jitter_ps = 1e12*maximum(delay_max - delay_min)

* phase spacing over 24 ph0 cycles once the converters have settled
let spacing_sum = vector(4)*0
let j = 0
let t_start = tfb[1]
while j lt 24
  let t0 = 0
  let t1 = 0
  let t2 = 0
  let t3 = 0
  let t4 = 0
  let t_s = t_start + j*tdco
  meas tran t0 when v(ph0)=vh rise=1 td=$&t_s
  meas tran t1 when v(ph1)=vh rise=1 td=$&t0
  meas tran t2 when v(ph2)=vh rise=1 td=$&t1
  meas tran t3 when v(ph3)=vh rise=1 td=$&t2
  meas tran t4 when v(ph0)=vh rise=1 td=$&t3
  let spacing_sum[0] = spacing_sum[0] + t1 - t0
  let spacing_sum[1] = spacing_sum[1] + t2 - t1
  let spacing_sum[2] = spacing_sum[2] + t3 - t2
  let spacing_sum[3] = spacing_sum[3] + t4 - t3
  let j = j + 1
end
let spacing_ps = 1e12*spacing_sum/24
let spacing_min_ps = minimum(spacing_ps)
let spacing_max_ps = maximum(spacing_ps)
let spacing0_ps = spacing_ps[0]
let spacing1_ps = spacing_ps[1]
let spacing2_ps = spacing_ps[2]
let spacing3_ps = spacing_ps[3]
let spacing_error_ps = maximum(abs(spacing_ps - 1e12*h))

* load of each phase, as the charge it takes on a rising edge over the supply
* Only the inflowing part of each line's current is integrated, over 12 rising edges.
let t_from = t_start
let t_to = t_start + 24*tdco
let span = (time ge t_from) * (time le t_to)
let charge = vector(4)
let q_in = integ(span * (i(vload0) gt 0) * i(vload0))
let charge[0] = q_in[length(q_in)-1]
let q_in = integ(span * (i(vload1) gt 0) * i(vload1))
let charge[1] = q_in[length(q_in)-1]
let q_in = integ(span * (i(vload2) gt 0) * i(vload2))
let charge[2] = q_in[length(q_in)-1]
let q_in = integ(span * (i(vload3) gt 0) * i(vload3))
let charge[3] = q_in[length(q_in)-1]
let load_ff = 1e15*charge/(12*vdd_v)
let load0_ff = load_ff[0]
let load1_ff = load_ff[1]
let load2_ff = load_ff[2]
let load3_ff = load_ff[3]
let load_spread_ff = maximum(load_ff) - minimum(load_ff)

* power of the three blocks over whole fb cycles
let t_from = tfb[1]
let t_to = tfb[nfb-1]
let i_dut = 0
meas tran i_dut avg i(vmon_dut) from=$&t_from to=$&t_to
let power_mw = 1e3*vdd_v*i_dut

echo "count_errors = $&count_errors"
echo "runts = $&runts"
echo "fb_edges = $&nfb"
echo "pointer_steps = $&pointer_steps"
echo "first_fb_ph0_cycles = $&first_fb_ph0_cycles"
echo "spacing_min_ps = $&spacing_min_ps"
echo "spacing_max_ps = $&spacing_max_ps"
echo "spacing0_ps = $&spacing0_ps"
echo "spacing1_ps = $&spacing1_ps"
echo "spacing2_ps = $&spacing2_ps"
echo "spacing3_ps = $&spacing3_ps"
echo "spacing_error_ps = $&spacing_error_ps"
echo "load0_ff = $&load0_ff"
echo "load1_ff = $&load1_ff"
echo "load2_ff = $&load2_ff"
echo "load3_ff = $&load3_ff"
echo "load_spread_ff = $&load_spread_ff"
echo "min_hop_ps = $&min_hop_ps"
echo "fb_high_ns = $&fb_high_ns"
echo "fb_high_max_ns = $&fb_high_max_ns"
echo "fb_delay_ph0_ps = $&fb_delay_ph0_ps"
echo "fb_delay_ph1_ps = $&fb_delay_ph1_ps"
echo "fb_delay_ph2_ps = $&fb_delay_ph2_ps"
echo "fb_delay_ph3_ps = $&fb_delay_ph3_ps"
echo "fb_delay_spread_ps = $&fb_delay_spread_ps"
echo "fb_delay_jitter_ps = $&fb_delay_jitter_ps"
echo "power_mw = $&power_mw"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
