* plumb-edge DCO tuning points for scripts/dco_tune.py and the model's curve fit
* Lines holding @NAME@ are filled in by model/dco_tune.py, which also sets the codes by alter before each run.
.include "@HEADER@"
.include "@NETLIST@"
@EXTRA_INCLUDES@
.include "@ROOT@/spice/plumb_edge.spice"
.include "@ROOT@/benches/package.spice"

.options method=trap klu
.save v(tank_p) v(tank_n)
.param bypass=0

* supplies and grounds through the package
vsup_a vdda_pin 0 {vdd}
xpkg_a vdda_pin vdda vss package_supply
vsup_d vddd_pin 0 {vdd}
xpkg_d vddd_pin vddd vss package_supply
xgnd vss 0 package_ground
vsup_l vddl_pin 0 {vdd}
xpkg_l vddl_pin vddl vssl package_supply
xgnd_l vssl 0 package_ground

* bias cell, enabled from the start
vlevel_bias level_bias 0 0
xdrive_bias level_bias vssl vssl vddl vddl bias_en sky130_fd_sc_hd__inv_2
xbias bias_en vbn vbp vdda vss bias
* vbn feeds the CML and converter tails in the chip, about 40 unit gates
xload_vbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable and bypass
vlevel_en level_en 0 0
xdrive_en level_en vssl vssl vddl vddl en sky130_fd_sc_hd__inv_2
vlevel_bypass level_bypass 0 {vdd - vdd*bypass}
xdrive_bypass level_bypass vssl vssl vddl vddl bypass sky130_fd_sc_hd__inv_2

* codes from logic-level drivers, so each level source holds the complement of its bit
* The word sets floor(fine/16) thermometer segments and its low four bits on b3..b0. dither counts d units on.
* Lines that share a level for every word of the run share a node and an inverter of as many copies.
@CODE_DRIVERS@
* oscillator with its coil
xdco tank_p tank_n vbp en bypass @CODE_PORTS@ vdda vss dco

* next stage input: the divide-by-2 clock coupling, 200 fF of MIM into two 40 um lvt clock gates a side at 0.6 of the supply (fed from vddd here, so power_mw holds the oscillator alone)
xload_cap_p tank_p load_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload_cap_n tank_n load_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload_top vddd load_cm vss sky130_fd_pr__res_high_po w=0.35 l=14
xload_bottom load_cm vss vss sky130_fd_pr__res_high_po w=0.35 l=22
xload_feed_p load_cm load_p vss sky130_fd_pr__res_high_po w=0.35 l=10
xload_feed_n load_cm load_n vss sky130_fd_pr__res_high_po w=0.35 l=10
xload_gate_p vss load_p vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_gate_n vss load_n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
cload_wire_p tank_p vss 10f
cload_wire_n tank_n vss 10f

* kick
* A held differential start-up offset. A larger kick stalls the operating point solver.
.ic v(tank_p)=0.9 v(tank_n)=0.6

@CONTROL@
.end
