* plumb-edge decoupling bench: a load step on a packaged rail, damped decap against a bare one
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/decap_mos.spice
.include benches/package.spice

.param vdd=1.8
.options method=trap reltol=1e-4

* damped rail, as every pin of the IP has it
vsup vdd_pin 0 {vdd}
xpkg vdd_pin rail vss package_supply
xgnd vss 0 package_ground

* bare rail for comparison: the old 7 pF MOS decap with no resistor
vsup_bare bare_pin 0 {vdd}
lbond_bare bare_pin bare_mid 1n
rbond_bare bare_mid bare 0.2
xdecap_bare vss_bare bare vss_bare vss_bare sky130_fd_pr__nfet_01v8 w=5 l=4 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgnd_bare vss_bare 0 package_ground

* each rail also carries the undamped gate and junction capacitance of its blocks, about 3 pF
xblock vss rail vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58
xblock_bare vss_bare bare vss_bare vss_bare sky130_fd_pr__nfet_01v8 w=5 l=4 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58

* load step of about 10 mA at 2 ns, through a poly load and a kit switch driven by a kit buffer
vstep step_src 0 pulse(0 {vdd} 2n 50p 50p 40n 80n)
xdrive step_src 0 0 vdd_pin vdd_pin step sky130_fd_sc_hd__buf_4
xload rail sink sky130_fd_pr__res_generic_po w=1 l=3.3
xswitch sink step vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=44.6 ps=44.6
xload_bare bare sink_bare sky130_fd_pr__res_generic_po w=1 l=3.3
xswitch_bare sink_bare step vss_bare vss_bare sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=44.6 ps=44.6

.control
set num_threads=1
tran 5p 24n 0 5p
let across = v(rail) - v(vss)
let across_bare = v(bare) - v(vss_bare)
meas tran final avg across from=21n to=22n
meas tran final_bare avg across_bare from=21n to=22n
meas tran load avg i(vsup) from=21n to=22n
let load_ma = -load*1e3
meas tran rail_min min across from=2n to=22n
meas tran bare_min min across_bare from=2n to=22n
let droop_mv = (across[0] - rail_min)*1e3
let droop_bare_mv = (across_bare[0] - bare_min)*1e3

* settled: the last time the rail leaves a 2 mV band about its final value
let error = abs(across - final)
let error_bare = abs(across_bare - final_bare)
meas tran settle when error=0.002 fall=last td=2n
meas tran settle_bare when error_bare=0.002 fall=last td=2n
let settle_ns = (settle - 2n)*1e9
let settle_bare_ns = (settle_bare - 2n)*1e9
print load_ma droop_mv droop_bare_mv settle_ns settle_bare_ns
.endc
.end
