* phase_select: retiming of tc through the phases and the set latch that makes fb

* TSPC flop with a static output, q = d one edge later
.subckt phase_select_dff clk d q vddd vss
* input stage
* clock device next to x, so no charge reaches x while clk is high
xp1 n1 d vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series
xp2 x clk n1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ same clock devices as the gate flop
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ single device

* precharged stage
xp4 y clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge has half a cycle
xn3 y x n3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast discharge keeps the output dip short
xn4 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the data device

* output latch stage
xp5 z y vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ pulls the output up in one stage
xn5 z clk n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ narrow, limits the dip of z at the clock edge
xn6 n4 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the clock device

* static output
xp6 q z vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives up to three gate inputs
xn7 q z vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half the PMOS, balanced edges
.ends phase_select_dff

* Gate flop: zq = not dn one edge later, taken straight from the output stage.
* dn idles high, so zq idles low and never shows the TSPC output dip at the clock edge.
.subckt phase_select_gate clk dn zq vddd vss
xp1 n1 dn vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series
xp2 x clk n1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ same as the stack
xn1 x dn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ single device
xp4 y clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge has half a cycle
xn3 y x n3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast discharge keeps the output dip short
xn4 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the data device
xp5 zq y vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives one set device
xn5 zq clk n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ narrow, limits the dip at the clock edge
xn6 n4 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the clock device
.ends phase_select_gate

* Copy of the counter's clock buffer input with a like load, placed on phases 1 to 3
.subckt phase_select_dummy clk vddd vss
xpb1 clkn clk vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same as the counter's first inverter
xnb1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ same as the counter
xpb2 ck clkn vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the counter's second inverter
xnb2 ck clkn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the counter
xnl ck vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 70 fF, like the counter's clock net
cw_clk clk vss 2f
.ends phase_select_dummy

* Copy of the window counter's clock input, an inverter into its own fan-out, placed on phases 1 to 3
.subckt phase_select_window_dummy clk vddd vss
xpw1 clkn clk vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnw1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xpw2 ck clkn vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnw2 ck clkn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnl ck vss vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ three flop clocks and the gate, about 20 fF
cw_clk clk vss 2f
cw_clkn clkn vss 3f
cw_ck ck vss 3f
.ends phase_select_window_dummy

.subckt phase_select ph0 ph1 ph2 ph3 tc mid ptr0 ptr1 rstn fb vddd vss

* retiming chain, phase order 0 3 2 1 0 3
* Every hop goes back one phase, so it has three half periods (500 ps at 3 GHz).
xs3 ph3 tc s3 vddd vss phase_select_dff
xs2 ph2 s3 s2 vddd vss phase_select_dff
xs1 ph1 s2 s1 vddd vss phase_select_dff
xs0 ph0 s1 s0 vddd vss phase_select_dff

* windows
* wa covers one edge each of phases 0 and 1, wb one edge each of phases 2 and 3.
xwa ph1 s1 wa vddd vss phase_select_dff
xwb ph3 s0 wb vddd vss phase_select_dff

* pointer decode
xpi0 p0n ptr0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ ptr is slow, small devices
xni0 p0n ptr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpi1 p1n ptr1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ ptr is slow, small devices
xni1 p1n ptr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xand0 wa p1n p0n dn0 vddd vss phase_select_nand3
xand1 wa p1n ptr0 dn1 vddd vss phase_select_nand3
xand2 wb ptr1 p0n dn2 vddd vss phase_select_nand3
xand3 wb ptr1 ptr0 dn3 vddd vss phase_select_nand3

* gate flops, one a phase, all alike
xg0 ph0 dn0 z0 vddd vss phase_select_gate
xg1 ph1 dn1 z1 vddd vss phase_select_gate
xg2 ph2 dn2 z2 vddd vss phase_select_gate
xg3 ph3 dn3 z3 vddd vss phase_select_gate

* set latch
* Four equal pull-downs on one node give the same ph to fb delay for every pointer.
xns0 set z0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ overpowers the keeper within a few ps
xns1 set z1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same as xns0
xns2 set z2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same as xns0
xns3 set z3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same as xns0

* clear while mid is high or in reset
xpr rst rstn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ reset is slow
xnr rst rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpc1 pc1 mid vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, not timed
xpc2 clrn rst pc1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, not timed
xnc1 clrn mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xnc2 clrn rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xpclr set clrn vddd vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fb's falling edge is not timed

* keeper
xpk set fb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and weak, holds set for 5 ns
xnk set fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and weak like the PMOS

* fb driver, 10 to 20 fF of DTC input and logic clock
xpo fb set vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 10 to 20 fF in about 40 ps
xno fb set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS

* dummy loads
* Phases 0 and 2 carry two flops here and 1 and 3 carry three, and phase 0 also has the counter's buffer
* and the window counter's input. A dummy flop on 0 and 2 and a copy of each input on 1, 2 and 3 leave
* every phase with three flops, one counter buffer and one window counter input.
xdf0 ph0 vss dq0 vddd vss phase_select_dff
xdf2 ph2 vss dq2 vddd vss phase_select_dff
xdb1 ph1 vddd vss phase_select_dummy
xdb2 ph2 vddd vss phase_select_dummy
xdb3 ph3 vddd vss phase_select_dummy
xdw1 ph1 vddd vss phase_select_window_dummy
xdw2 ph2 vddd vss phase_select_window_dummy
xdw3 ph3 vddd vss phase_select_window_dummy

* estimated wire load
cw_ph0 ph0 vss 6f
cw_ph1 ph1 vss 6f
cw_ph2 ph2 vss 6f
cw_ph3 ph3 vss 6f
cw_tc tc vss 3f
cw_wa wa vss 3f
cw_wb wb vss 3f
cw_ptr0 ptr0 vss 4f
cw_ptr1 ptr1 vss 4f
cw_set set vss 3f
cw_fb fb vss 4f
cw_mid mid vss 3f
.ends phase_select

* NAND3 for the window and pointer decode
.subckt phase_select_nand3 a b c y vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pull-ups
xpb y b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pull-ups
xpc y c vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pull-ups
xna y a na vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xnb na b nb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xnc nb c vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
.ends phase_select_nand3
