* bbpd: bang-bang phase detector, StrongARM sense amplifier and NAND SR latch

.subckt bbpd clk d_p d_n early late vddq vss

* input inverters, crossed over so that d_p drives the n side of the pair
* The sense amplifier decides about 50 ps after clk crosses mid-rail, so on its own it would
* call an edge up to 50 ps after clk early. These inverters and their trim loads delay the
* pair by the same amount. They also keep kickback off the DTC outputs.
xbp_n in_n d_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp_p in_n d_p vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn_n in_p d_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn_p in_p d_n vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* trim loads on the pair gates, about 4 fF each
* Their length sets the input offset, about -4 ps per fF (-0.4 ps per 10 nm of l).
xtrim_p vss in_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.47 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_n vss in_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.47 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense amplifier, evaluates while clk is high
* input pair and tail at 4 um for gain in the first phase, which shortens the aperture
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_p dp_x in_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_n dn_x in_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
xlatn_p set_b rst_b dp_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatn_n rst_b set_b dn_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatp_p set_b rst_b vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatp_n rst_b set_b vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge of outputs and pair drains while clk is low
xpre_sp set_b clk vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_sn rst_b clk vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_xp dp_x clk vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_xn dn_x clk vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverters between the sense amplifier and the SR latch
* The latch's input capacitance depends on its state, which gave the decision a few ps of
* hysteresis when the latch hung directly on set_b and rst_b. These inverters present the
* same load on both sides whatever the latch holds.
xos_n set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xos_p set set_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xor_n rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xor_p rst rst_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NOR SR latch, holds the decision through precharge
* early = nor(rst, late), late = nor(set, early)
xsr_en1 early rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsr_en2 early late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsr_ep1 sr_e rst vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_ep2 early late sr_e vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_ln1 late set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsr_ln2 late early vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsr_lp1 sr_l set vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_lp2 late early sr_l vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cw_clk clk vss 2f
cw_dp d_p vss 1f
cw_dn d_n vss 1f
cw_early early vss 3f
cw_late late vss 3f
.ends bbpd
