* LC oscillator core: complementary cross-coupled pairs under a mirrored PMOS top source
.subckt dco_core tank_p tank_n vbp en bypass vdda vss

* bias gate switch
* en high passes vbp into the tail filter, en low parks the tail gate at vdda so the tail is off
xmpass vbp en gate_in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ vbp sits near 0.36 V, so an NMOS passes it fully
xmpark gate en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail gate low-pass near 100 kHz
* About 200 kohm into the PMOS gate capacitor and the tail's own gates, near 8 pF in all. The corner sits inside
* the loop bandwidth, so the loop tracks whatever bias noise still passes.
xrfilter gate_in gate vss sky130_fd_pr__res_high_po w=0.35 l=220
xcfilter gate vdda vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bypass high shorts the filter resistor, so the tail settles within a few ns from DCO enable
xmbypass gate_in bypass gate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* top current source
xmtail top gate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=110 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 110 unit devices, 5.2 mA at typical with the top node near 1.5 V
xctop top vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1.3 pF, shorts the top node at twice the tank frequency

* cross-coupled pairs
xmp1 tank_p tank_n top vdda sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ low threshold, the stack has under 1.3 V above the tail
xmp2 tank_n tank_p top vdda sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xmn1 tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmn2 tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* estimated wire load
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
cw_top top vss 10f
cw_gate gate vss 10f
cw_gate_in gate_in vss 3f
cw_en en vss 3f
cw_bypass bypass vss 3f
.ends dco_core
