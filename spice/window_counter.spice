* window_counter: rising edges of phase 0 counted while window is high, for band search

* TSPC flop with a static output, q = d one edge later
.subckt window_counter_dff clk d q vddd vss
xp1 n1 d vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp2 x clk n1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xp4 y clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 y x n3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 z y vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn5 z clk n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn6 n4 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp6 q z vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn7 q z vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
.ends window_counter_dff

* First stage: TSPC toggle on the gated clock, with a keeper and a clear on z
* The gated clock idles low once the window closes, and then only z would float,
* so a weak keeper holds it and the count can be read at leisure.
.subckt window_counter_first clk clear_n q qb vddd vss
xp1 n1 qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp2 x clk n1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xp4 y clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 y x n3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 z y vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn5 z clk n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn6 n4 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* keeper
xpk z q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnk z q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clear, only while the gated clock is low
xpc z clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* outputs
xpq q z vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnq q z vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpqb qb q vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
.ends window_counter_first

* Ripple stage: static master-slave toggle on the rising edge of clk, cleared to 0
* Stage k holds its bit for 2^k input cycles and for as long as the logic takes to read it,
* which is too long for a dynamic node at 125 C, so these stages are static.
.subckt window_counter_stage clk clear clear_n q qb vddd vss

* local clocks
xpcb cb clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xncb cb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpci ci cb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnci ci cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* master, open while clk is low
xnm_in m cb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpm_in m ci qb vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpma1 ma m vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpma2 ma clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnma1 ma m nma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnma2 nma clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpmf1 pmf ma vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpmf2 m cb pmf vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnmf2 m ci nmf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnmf1 nmf ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, open while clk is high
xns_in s ci ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps_in s cb ma vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpq1 pq s vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpq2 q clear pq vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnq1 q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnq2 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsf1 psf q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsf2 s ci psf vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsf2 s cb nsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsf1 nsf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* complement, the next stage's clock and this stage's data
xpqb qb q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends window_counter_stage

.subckt window_counter clk window clear count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 vddd vss

* clock input
* Same first inverter as the counter's clock buffer, so the selector's dummies match phase 0's load.
xpb1 clkn clk vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnb1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xpb2 ck clkn vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb2 ck clkn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* window synchroniser, three flops on the rising edge of phase 0
xsync1 ck window w1 vddd vss window_counter_dff
xpw1 w1n w1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnw1 w1n w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsync2 ck w1n w2n vddd vss window_counter_dff
xsync3 ck w2n enable_n vddd vss window_counter_dff

* clock gate, gated = not ck and enable, so the count steps on the falling edge of phase 0
* enable_n only changes while ck is high, so the gate never cuts a pulse short. The inversion sits
* ahead of the last flop, because enable_n has only half a period to settle.
xpg1 pg ck vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xpg2 gated enable_n pg vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xng1 gated ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xng2 gated enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* clear buffers
xpcl1 clear_n clear vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xncl1 clear_n clear vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpcl2 clear_i clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xncl2 clear_i clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* ripple stages
xbit0 gated clear_n count0 c0 vddd vss window_counter_first
xbit1 c0 clear_i clear_n count1 c1 vddd vss window_counter_stage
xbit2 c1 clear_i clear_n count2 c2 vddd vss window_counter_stage
xbit3 c2 clear_i clear_n count3 c3 vddd vss window_counter_stage
xbit4 c3 clear_i clear_n count4 c4 vddd vss window_counter_stage
xbit5 c4 clear_i clear_n count5 c5 vddd vss window_counter_stage
xbit6 c5 clear_i clear_n count6 c6 vddd vss window_counter_stage
xbit7 c6 clear_i clear_n count7 c7 vddd vss window_counter_stage
xbit8 c7 clear_i clear_n count8 c8 vddd vss window_counter_stage
xbit9 c8 clear_i clear_n count9 c9 vddd vss window_counter_stage
xbit10 c9 clear_i clear_n count10 c10 vddd vss window_counter_stage

* estimated wire load
cw_clk clk vss 2f
cw_ck ck vss 3f
cw_clkn clkn vss 3f
cw_gated gated vss 3f
cw_w1n w1n vss 2f
cw_enable_n enable_n vss 2f
cw_window window vss 5f
cw_clear clear vss 5f
cw_clear_n clear_n vss 8f
cw_clear_i clear_i vss 8f
cw_count0 count0 vss 5f
cw_count1 count1 vss 5f
cw_count2 count2 vss 5f
cw_count3 count3 vss 5f
cw_count4 count4 vss 5f
cw_count5 count5 vss 5f
cw_count6 count6 vss 5f
cw_count7 count7 vss 5f
cw_count8 count8 vss 5f
cw_count9 count9 vss 5f
cw_count10 count10 vss 5f
.ends window_counter
