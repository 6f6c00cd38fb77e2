DTC driven by the phase selector's own fb, full code, the divider chain biased and loaded as plumb_edge wires it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/decap_mos.spice
.include spice/bias.spice
.include spice/cml_buffer.spice
.include spice/window_counter.spice
.include spice/div2_cml.spice
.include spice/cml_to_cmos.spice
.include spice/mmd_tspc.spice
.include spice/phase_select.spice
.include spice/dtc.spice
.include spice/bbpd.spice
.include benches/package.spice

.param vdd=1.8
.param fdco=3.0e9
.options method=trap

* supplies through the package
vsup_a vdda_pin 0 {vdd}
vsup_d vddd_pin 0 {vdd}
vsup_l vddl_pin 0 {vdd}
vsup_q vddq_pin 0 {vdd}
xpkg_a vdda_pin vdda vss package_supply
xpkg_d vddd_pin vddd vss package_supply
xpkg_l vddl_pin vddl vss package_supply
xpkg_q vddq_pin vddq vss package_supply
xgnd vss 0 package_ground

* the bias cell itself, enabled from the logic's buffer, with the analog top's wire load on vbn
xb_en vddl vss vss vddl vddl en sky130_fd_sc_hd__buf_2
xbias en vbn vbp vdda vss bias
cw_vbn vbn vss 50f

* tank stand-in, 1.0 V differential peak-to-peak through 100 ohm a side
vtank_p src_p 0 sin({vdd/2} 0.25 {fdco} 0 0 0)
vtank_n src_n 0 sin({vdd/2} 0.25 {fdco} 0 0 180)
rsrc_p src_p tank_p 100
rsrc_n src_n tank_n 100

* divide-by-2 and the four phases
xdiv tank_p tank_n i_p i_n q_p q_n vbn vdda vss div2_cml
* lane buffers into 200 fF a pin, on the same bias line
xbuf_i i_p i_n lane_i_p lane_i_n vbn vdda vss cml_buffer
xbuf_q q_p q_n lane_q_p lane_q_n vbn vdda vss cml_buffer
cl_i_p lane_i_p vss 200f
cl_i_n lane_i_n vss 200f
cl_q_p lane_q_p vss 200f
cl_q_n lane_q_n vss 200f
xconv0 i_p i_n ph0 vbn vddd vss cml_to_cmos
xconv1 q_p q_n ph1 vbn vddd vss cml_to_cmos
xconv2 i_n i_p ph2 vbn vddd vss cml_to_cmos
xconv3 q_n q_p ph3 vbn vddd vss cml_to_cmos

* divider control from the logic's buffers: count 14, pointer 3, reset released at 3 ns
vrst rstn_src 0 pwl(0 0 3n 0 3.1n {vdd})
xb_rst rstn_src vss vss vddl vddl rstn sky130_fd_sc_hd__buf_2
xb_mod vss vss vss vddl vddl modulus sky130_fd_sc_hd__buf_2
xb_ptr0 vddl vss vss vddl vddl ptr0 sky130_fd_sc_hd__buf_2
xb_ptr1 vddl vss vss vddl vddl ptr1 sky130_fd_sc_hd__buf_2
xcount ph0 modulus rstn tc mid vddd vss mmd_tspc
* band-search window counter on ph0, tied closed as in the analog top
xwindow ph0 vss vddd count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 vddd
+ vss window_counter
xselect ph0 ph1 ph2 ph3 tc mid ptr0 ptr1 rstn fb vddd vss phase_select

* DTC at full code, which leaves the shortest output pulse
xk0 vddl vss vss vddl vddl k0 sky130_fd_sc_hd__buf_2
xk1 vddl vss vss vddl vddl k1 sky130_fd_sc_hd__buf_2
xk2 vddl vss vss vddl vddl k2 sky130_fd_sc_hd__buf_2
xk3 vddl vss vss vddl vddl k3 sky130_fd_sc_hd__buf_2
xk4 vddl vss vss vddl vddl k4 sky130_fd_sc_hd__buf_2
xk5 vddl vss vss vddl vddl k5 sky130_fd_sc_hd__buf_2
xk6 vddl vss vss vddl vddl k6 sky130_fd_sc_hd__buf_2
xk7 vddl vss vss vddl vddl k7 sky130_fd_sc_hd__buf_2
xk8 vddl vss vss vddl vddl k8 sky130_fd_sc_hd__buf_2
xk9 vddl vss vss vddl vddl k9 sky130_fd_sc_hd__buf_2
xdtc fb k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 d_p d_n vddq vss dtc

* detector, clocked by a reference stand-in
vref ref_src 0 pulse(0 {vdd} 2n 150p 150p 4.85n 10n)
xb_ref ref_src vss vss vddl vddl clk_ref sky130_fd_sc_hd__buf_2
xbbpd clk_ref d_p d_n early late vddq vss bbpd

* known start: I and Q low while tank_p rises, so ph0 rises first
.ic v(i_p)=1.3 v(i_n)=1.8 v(q_p)=1.3 v(q_n)=1.8

.control
set num_threads=1
let tdco = 1/3.0e9
let tstep = tdco/50
tran $&tstep 120n 0 $&tstep

let vh = v(vddd_pin)[0]/2
let npts = length(v(fb))
let up_fb = (v(fb)[1,npts-1] gt vh) - (v(fb)[0,npts-2] gt vh)
let up_p = (v(d_p)[1,npts-1] gt vh) - (v(d_p)[0,npts-2] gt vh)
let fb_edges = mean(up_fb gt 0.5)*(npts-1)
let out_edges = mean(up_p gt 0.5)*(npts-1)
let edges_passed = (fb_edges eq out_edges) and (fb_edges ge 5)
echo "fb_edges = $&fb_edges"
echo "out_edges = $&out_edges"
echo "edges_passed = $&edges_passed"
meas tran vbn_v avg v(vbn) from=20n to=40n

* each rise before the last has its fall, so no measure below can fail
let min_width_ps = 1e6
let k = 1
while k lt out_edges
  meas tran t_rise when v(d_p)=vh rise=$&k
  meas tran t_fall when v(d_p)=vh fall=1 td=$&t_rise
  let width_ps = (t_fall - t_rise)*1e12
  if width_ps lt min_width_ps
    let min_width_ps = width_ps
  end
  let k = k + 1
end
echo "min_width_ps = $&min_width_ps"
.endc
.end
