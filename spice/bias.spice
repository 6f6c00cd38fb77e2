* bias: beta multiplier on res_high_po for vbp, a res_high_po-fed diode for vbn, a start-up leg and an enable
* vbp feeds only the DCO tail and vbn only the divider chain (divide-by-2, lane buffers, converters).

.subckt bias en vbn vbp vdda vss

* enable inverter
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* beta multiplier core, unit devices so that vbp is the unit PMOS gate at 50 uA
xn_dio ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units for a K of 4, which sets the current as 1 / (2 beta R^2)
xn_deg vbp ncore deg vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_dio vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_mir ncore vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.41 um wide so that its width error and head resistance stay small against the body
xr_deg deg vss vss sky130_fd_pr__res_high_po w=1.41 l=9.8 mult=1

* start-up leg
* st is pulled up by a weak, long device (about 1 uA) only while enabled. With the core
* dead it turns on xs_kick, which pulls vbp down so that the PMOS pair drives ncore up. Once ncore
* carries current, xs_sense holds st low and the leg goes quiet. The kick goes to vss rather
* than from vbp to ncore, because that short held the core in a low state at ff, -40 C, 1.71 V.
xs_pu st en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs_sense st ncore vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_off st en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs_kick vbp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* divider-chain leg: the unit NMOS fed from vdda through res_high_po, 50 uA at typical
* The beta multiplier's current goes as 1 / (mu R^2) and falls to 31 uA at ss, -40 C, 1.71 V with the
* resistors high, too little for the converters' low time. (vdda - vgs) / R stays within 40 to 64 uA over
* 1.71 to 1.89 V, -40 to 125 C and the three process corners.
* switch 4 um wide: 43 mV at typical, 5 % of the resistor's drop
xv_sw rtop en_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16 um long for 50 uA at typical with the switch's drop; 0.35 um wide, as the stand-in that every divider
* bench ran on before, so its width error (in the kit's resistor corners) is the one those runs saw
xv_r rtop vbn vss sky130_fd_pr__res_high_po w=0.35 l=16
xv_dio vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* disable clamps, zero current with en low
xd_n ncore en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_p vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_v vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_ncore ncore vss 5f
cw_en en vss 2f
.ends bias
