* CML divide-by-2: master-slave latches clocked by the tank, giving I and Q at half the DCO frequency
.subckt div2_cml tank_p tank_n i_p i_n q_p q_n vbn vdda vss

* clock coupling: the tank's 0.9 V common mode leaves a mirrored tail under 0.2 V, so
* the tank is coupled through MIM and the clock gates sit at 0.6 vdda
xcc_p tank_p clk_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_n tank_n clk_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* divider near 49 uA, feeds near 10 kohm: a 75 MHz corner against 200 fF, so the clock's
* DC settles within 2 ns of a start and the first phases are evenly spaced
xrdiv_top vdda clk_cm vss sky130_fd_pr__res_high_po w=0.35 l=14
xrdiv_bot clk_cm vss vss sky130_fd_pr__res_high_po w=0.35 l=22
xrfeed_p clk_cm clk_p vss sky130_fd_pr__res_high_po w=0.35 l=10
xrfeed_n clk_cm clk_n vss sky130_fd_pr__res_high_po w=0.35 l=10
xdec_cm vss clk_cm vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* master latch, transparent while clk_p is high
* tail: 24 units of the bias device, 1.2 mA
xtail_m tail_m vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clock pair: lvt and 40 um wide to steer fully with 0.5 V of clock each side
xclk_m_t track_m clk_p tail_m vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xclk_m_h hold_m clk_n tail_m vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* input pair, fed back from the slave crossed
xin_m_p i_n q_n track_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_m_n i_p q_p track_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled hold pair, three fingers: with two, its gain times the load fell to about 1 at ff, 125 C,
* 1.71 V (resistors low, gm per current low when hot), and the latch stopped regenerating
xhold_m_p i_n i_p hold_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_m_n i_p i_n hold_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads near 480 ohm for about 0.5 V single-ended swing
xload_m_p vdda i_p vss sky130_fd_pr__res_high_po w=3 l=3.2
xload_m_n vdda i_n vss sky130_fd_pr__res_high_po w=3 l=3.2

* slave latch, transparent while clk_n is high
xtail_s tail_s vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_s_t track_s clk_n tail_s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xclk_s_h hold_s clk_p tail_s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin_s_p q_n i_p track_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_s_n q_p i_n track_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_s_p q_n q_p hold_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_s_n q_p q_n hold_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_s_p vdda q_p vss sky130_fd_pr__res_high_po w=3 l=3.2
xload_s_n vdda q_n vss sky130_fd_pr__res_high_po w=3 l=3.2

* bias line decoupling, about 0.4 pF of gate
xdec_vbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire load
cw_i_p i_p vss 15f
cw_i_n i_n vss 15f
cw_q_p q_p vss 15f
cw_q_n q_n vss 15f
cw_tank_p tank_p vss 10f
cw_tank_n tank_n vss 10f
cw_clk_p clk_p vss 5f
cw_clk_n clk_n vss 5f
cw_vbn vbn vss 5f
.ends div2_cml
