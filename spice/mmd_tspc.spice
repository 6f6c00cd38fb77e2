* mmd_tspc: 14/15 Johnson counter in TSPC, clocked by phase 0

* TSPC flop with a clocked NOR input, q = d or set one edge later
.subckt mmd_tspc_dff clk d set q vddd vss
* input stage, transparent while clk is low
* The clock device sits next to x, so the stack's inner nodes cannot share charge into x while clk is high.
* Otherwise a falling d can discharge y in the same cycle and a zero runs through several flops.
xp1 n1 set vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three PMOS in series, twice minimum
xp2 n2 d n1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as the stack
xp3 x clk n2 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as the stack
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ parallel, near minimum
xn2 x set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ parallel, near minimum

* precharged stage
xp4 y clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge has half a cycle
xn3 y x n3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast discharge keeps the output glitch short
xn4 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the data device

* output latch stage
xp5 z y vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ pulls the output up in one stage
xn5 z clk n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ kept narrow to limit the dip of z at the clock edge
xn6 n4 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the clock device

* static output
xp6 q z vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives one flop input and a gate
xn7 q z vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half the PMOS, balanced edges
.ends mmd_tspc_dff

.subckt mmd_tspc clk modulus rstn tc mid vddd vss

* clock buffer
* Phase 0 sees only this inverter, so the other three phases can carry an exact copy as their dummy load.
* Four stages, because at ss, -40 C and 1.71 V ph0 is low for under 200 ps and a first inverter that
* drove the final stage straight left ck dipping only to 0.5 V, too little for the flops to precharge.
xpb1 clkn clk vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 4 fF on phase 0
xnb1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ half the PMOS
xpb2 ckp clkn vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of two, keeps clkn at full swing
xnb2 ckp clkn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ half the PMOS
xpb3 ckn ckp vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fan-out of two
xnb3 ckn ckp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS
xpb4 ck ckn vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ eleven flop clocks, about 80 fF
xnb4 ck ckn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the PMOS

* reset synchroniser
* Reset sets every ring flop, so the count after release is the short one from 11111111 to tc.
xsync1 ck rstn vss r1 vddd vss mmd_tspc_dff
xsync2 ck r1 vss rs vddd vss mmd_tspc_dff
xps ring_set rs vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ fans out to eight flops
xns ring_set rs vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half the PMOS

* feedback d0 = not(q6 and (q7 or not modulus))
* The modulus only matters in state 11111110, seven clocks into the count, where a 1 adds the state 11111111.
* That edge comes 4.7 ns after the count starts, so a word written just after fb applies to the count running.
xpmi mn modulus vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ modulus is slow
xnmi mn modulus vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpf1 d0 q6 vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ single device, 1.5x minimum
xpf2 d0 q7 pf2 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xpf3 pf2 mn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its series partner
xnf1 d0 q6 nf1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xnf2 nf1 q7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as the series q6 device
xnf3 nf1 mn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as the series q6 device

* Johnson ring
xq0 ck d0 ring_set q0 vddd vss mmd_tspc_dff
xq1 ck q0 ring_set q1 vddd vss mmd_tspc_dff
xq2 ck q1 ring_set q2 vddd vss mmd_tspc_dff
xq3 ck q2 ring_set q3 vddd vss mmd_tspc_dff
xq4 ck q3 ring_set q4 vddd vss mmd_tspc_dff
xq5 ck q4 ring_set q5 vddd vss mmd_tspc_dff
xq6 ck q5 ring_set q6 vddd vss mmd_tspc_dff
xq7 ck q6 ring_set q7 vddd vss mmd_tspc_dff

* state decode
* Each decode looks at two bits that never change on the same edge, so it cannot glitch.
xpi7 q7n q7 vddd vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates
xni7 q7n q7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the PMOS

* tc, registered from the state before the last (00000011, the only one with q5 low and q6 high)
* tc comes straight from a flop, one clock-to-output after the buffered ph0, which leaves most of the
* 500 ps hop into the selector at the slow corner. A gate after the ring would add about 150 ps.
xpi6 q6n q6 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ has a whole cycle
xni6 q6n q6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpt1 pt1 q5 vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series
xpt2 tc_next q6n pt1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ same as its series partner
xnt1 tc_next q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xnt2 tc_next q6n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xtc ck tc_next vss tc vddd vss mmd_tspc_dff

* mid = q7 and not q3, high in the last four states (00001111 to 00000001)
* It rises 10 or 11 clocks into the count, about 4.5 to 5.3 ns after fb, which sets fb's high time.
xpm1 pm1 q7n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ not timing critical
xpm2 mid q3 pm1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ same as its series partner
xnm1 mid q7n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xnm2 mid q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel

* estimated wire load
cw_ck ck vss 12f
cw_ckp ckp vss 2f
cw_ckn ckn vss 2f
cw_set ring_set vss 4f
cw_d0 d0 vss 2f
cw_q6 q6 vss 3f
cw_q7 q7 vss 3f
cw_q3 q3 vss 2f
cw_tc tc vss 5f
cw_mid mid vss 5f
cw_clk clk vss 2f
.ends mmd_tspc
