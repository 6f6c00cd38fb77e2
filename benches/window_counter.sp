* window_counter bench: two windows of known length on a 1.8 GHz phase 0, count read after each
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/decap_mos.spice
.include spice/window_counter.spice
.include benches/package.spice

.param fclk=1.8e9
.param period={1/fclk}

* window plan in phase 0 cycles
* The first window holds 37 edges and the second 1100, so every bit is exercised and the clear is tested
* on a count that is not zero. Window edges sit about half a period away from the rising edges of phase 0.
.param open1=12 close1=49 clear_from=60 clear_to=64 open2=70 close2=1170 cycles=1200
.param skew=0.35

* supplies through the package
vsup_d vddd_pin 0 {vdd}
vsup_l vddl_pin 0 {vdd}
xpkg_d vddd_pin vddd vss package_supply
xpkg_l vddl_pin vddl vss package_supply
vgnd vss 0 0
vmon_dut vddd vddd_dut 0

* phase 0 with real edges: a 50 ohm pulse into two kit inverters on vddd
vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {period/2-60p} {period})
rclk clk_src clk_a 50
xclk1 clk_a vss vss vddd vddd clk_b sky130_fd_sc_hd__clkinv_2
xclk2 clk_b vss vss vddd vddd ph0 sky130_fd_sc_hd__clkinv_4
cw_ph0 ph0 vss 6f

* the logic's window and clear, through kit buffers on vddl
vwin win_src 0 pwl(0 0 {(open1+skew)*period} 0 {(open1+skew)*period+100p} {vdd}
+ {(close1+skew)*period} {vdd} {(close1+skew)*period+100p} 0
+ {(open2+skew)*period} 0 {(open2+skew)*period+100p} {vdd}
+ {(close2+skew)*period} {vdd} {(close2+skew)*period+100p} 0)
vclr clr_src 0 pwl(0 {vdd} {4*period} {vdd} {4*period+100p} 0
+ {clear_from*period} 0 {clear_from*period+100p} {vdd}
+ {clear_to*period} {vdd} {clear_to*period+100p} 0)
rwin win_src win_a 1k
rclr clr_src clr_a 1k
xbwin win_a vss vss vddl vddl window sky130_fd_sc_hd__buf_2
xbclr clr_a vss vss vddl vddl clear sky130_fd_sc_hd__buf_2

* device under test
xdut ph0 window clear c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vddd_dut vss window_counter

* the logic's input flops, one inverter each as a load
xl0 c0 vss vss vddl vddl l0 sky130_fd_sc_hd__inv_1
xl1 c1 vss vss vddl vddl l1 sky130_fd_sc_hd__inv_1
xl2 c2 vss vss vddl vddl l2 sky130_fd_sc_hd__inv_1
xl3 c3 vss vss vddl vddl l3 sky130_fd_sc_hd__inv_1
xl4 c4 vss vss vddl vddl l4 sky130_fd_sc_hd__inv_1
xl5 c5 vss vss vddl vddl l5 sky130_fd_sc_hd__inv_1
xl6 c6 vss vss vddl vddl l6 sky130_fd_sc_hd__inv_1
xl7 c7 vss vss vddl vddl l7 sky130_fd_sc_hd__inv_1
xl8 c8 vss vss vddl vddl l8 sky130_fd_sc_hd__inv_1
xl9 c9 vss vss vddl vddl l9 sky130_fd_sc_hd__inv_1
xl10 c10 vss vss vddl vddl l10 sky130_fd_sc_hd__inv_1

.options method=trap

.control
set num_threads=1
set noaskquit
let fin = 1.8e9
let tclk = 1/fin
let tstep = tclk/40
let tstop = 1200*tclk
tran $&tstep $&tstop 0 $&tstep

let vdd_v = v(vddd_pin)[0]
let vh = vdd_v/2

* window edges at the counter's input
let t_open1 = 0
let t_close1 = 0
let t_open2 = 0
let t_close2 = 0
meas tran t_open1 when v(window)=vh rise=1
meas tran t_close1 when v(window)=vh fall=1
meas tran t_open2 when v(window)=vh rise=2
meas tran t_close2 when v(window)=vh fall=2

* rising edges of phase 0 inside each window, counted from the waveform
let above = v(ph0) gt vh
let npts = length(above)
let up = (above[1,npts-1] - above[0,npts-2]) gt 0.5
let t_up = time[1,npts-1]
let in1 = (t_up gt t_open1) * (t_up lt t_close1)
let in2 = (t_up gt t_open2) * (t_up lt t_close2)
let expected1 = mean(up*in1)*length(up)
let expected2 = mean(up*in2)*length(up)

* distance of each window edge from the nearest rising edge of phase 0
let margin = 1
foreach edge t_open1 t_close1 t_open2 t_close2
  let t_edge = $edge
  let t_next = 0
  meas tran t_next when v(ph0)=vh rise=1 td=$&t_edge
  let margin = min(margin, min(t_next - t_edge, t_edge - t_next + tclk))
end
let window_margin_ps = 1e12*margin

* counts read well after each window closes
let t_read1 = t_close1 + 5e-9
let t_read2 = t_close2 + 15e-9
let count1 = 0
let count2 = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
  let level1 = 0
  let level2 = 0
  meas tran level1 find v($bit) at=$&t_read1
  meas tran level2 find v($bit) at=$&t_read2
  let count1 = count1 + weight*(level1 gt vh)
  let count2 = count2 + weight*(level2 gt vh)
  let weight = 2*weight
end
let error1 = count1 - expected1
let error2 = count2 - expected2
let count_error = max(abs(error1), abs(error2))

* power while counting
let t_from = t_open2 + 5e-9
let t_to = t_close2
let i_dut = 0
meas tran i_dut avg i(vmon_dut) from=$&t_from to=$&t_to
let power_mw = 1e3*vdd_v*i_dut

echo "expected1 = $&expected1"
echo "count1 = $&count1"
echo "expected2 = $&expected2"
echo "count2 = $&count2"
echo "count_error = $&count_error"
echo "window_margin_ps = $&window_margin_ps"
echo "power_mw = $&power_mw"
.endc
.end
