DTC delay against code, one code a reference cycle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/decap_mos.spice
.include spice/dtc.spice
.include benches/package.spice
.param vdd=1.8
* trtol=1 holds the scatter of a repeated delay near 0.1 ps. The default left 0.4 ps.
* chgtol=1e-15 brings the charge tolerance below a unit's 5 fC. At the default the first
* steps from code 0 moved by 0.05 ps with the run's length, a fifth of the LSB at ff.
.options method=trap reltol=1e-4 trtol=1 chgtol=1e-15

* supplies and grounds through the package
* vddq steps up by 10 mV for two timed edges after the ordered sweep, for the supply sensitivity.
vsup vddq_pin 0 pwl(0 {vdd} 397n {vdd} 397.2n {vdd + 0.01} 417n {vdd + 0.01} 417.2n {vdd})
xpkg vddq_pin vddq vss package_supply
vsup_d vddd_pin 0 {vdd}
xpkg_d vddd_pin vddd vss package_supply
xgnd vss 0 package_ground
* the logic's own pair for the code drivers
vsup_l vddl_pin 0 {vdd}
xpkg_l vddl_pin vddl vssl package_supply
xgnd_l vssl 0 package_ground

* feedback edge as the selector gives it on vddd: 100 MHz, high for 5 ns
vfb fb_src 0 pulse(0 {vdd} 1n 150p 150p 4.85n 10n)
xfb1 fb_src vss vss vddd vddd fb_mid sky130_fd_sc_hd__buf_2
xfb2 fb_mid vss vss vddd vddd fb sky130_fd_sc_hd__buf_2

* code bits, changed 0.3 ns after each falling edge of fb, written by scripts/dtc_sequence.py: 38 codes
* ascending, 1023 and 0 twice more for the supply step, then the same 38 codes in a fixed random order
* The first 2 cycles hold code 0 and are not measured, because the first edge after the
* operating point starts from a state that no later edge sees.
vk0 k0_src 0 pwl(0 0 26.3n 0 26.4n {vdd} 36.3n {vdd} 36.4n 0 96.3n 0 96.4n {vdd}
+ 106.3n {vdd} 106.4n 0 116.3n 0 116.4n {vdd} 126.3n {vdd} 126.4n 0 136.3n 0 136.4n {vdd}
+ 146.3n {vdd} 146.4n 0 156.3n 0 156.4n {vdd} 166.3n {vdd} 166.4n 0 176.3n 0 176.4n {vdd}
+ 186.3n {vdd} 186.4n 0 196.3n 0 196.4n {vdd} 206.3n {vdd} 206.4n 0 216.3n 0 216.4n {vdd}
+ 226.3n {vdd} 226.4n 0 236.3n 0 236.4n {vdd} 246.3n {vdd} 246.4n 0 256.3n 0 256.4n {vdd}
+ 266.3n {vdd} 266.4n 0 276.3n 0 276.4n {vdd} 286.3n {vdd} 286.4n 0 296.3n 0 296.4n {vdd}
+ 306.3n {vdd} 306.4n 0 316.3n 0 316.4n {vdd} 326.3n {vdd} 326.4n 0 336.3n 0 336.4n {vdd}
+ 346.3n {vdd} 346.4n 0 356.3n 0 356.4n {vdd} 366.3n {vdd} 366.4n 0 386.3n 0 386.4n {vdd}
+ 406.3n {vdd} 406.4n 0 436.3n 0 436.4n {vdd} 446.3n {vdd} 446.4n 0 456.3n 0 456.4n {vdd}
+ 476.3n {vdd} 476.4n 0 546.3n 0 546.4n {vdd} 586.3n {vdd} 586.4n 0 596.3n 0 596.4n {vdd}
+ 626.3n {vdd} 626.4n 0 646.3n 0 646.4n {vdd} 666.3n {vdd} 666.4n 0 706.3n 0 706.4n {vdd}
+ 716.3n {vdd} 716.4n 0 756.3n 0 756.4n {vdd} 766.3n {vdd} 766.4n 0 776.3n 0 776.4n {vdd}
+ 796.3n {vdd} 796.4n 0)
xk0 k0_src vssl vssl vddl vddl k0 sky130_fd_sc_hd__buf_2
vk1 k1_src 0 pwl(0 0 36.3n 0 36.4n {vdd} 46.3n {vdd} 46.4n 0 96.3n 0 96.4n {vdd}
+ 106.3n {vdd} 106.4n 0 116.3n 0 116.4n {vdd} 126.3n {vdd} 126.4n 0 136.3n 0 136.4n {vdd}
+ 146.3n {vdd} 146.4n 0 156.3n 0 156.4n {vdd} 166.3n {vdd} 166.4n 0 176.3n 0 176.4n {vdd}
+ 186.3n {vdd} 186.4n 0 196.3n 0 196.4n {vdd} 206.3n {vdd} 206.4n 0 216.3n 0 216.4n {vdd}
+ 226.3n {vdd} 226.4n 0 236.3n 0 236.4n {vdd} 246.3n {vdd} 246.4n 0 256.3n 0 256.4n {vdd}
+ 266.3n {vdd} 266.4n 0 276.3n 0 276.4n {vdd} 286.3n {vdd} 286.4n 0 296.3n 0 296.4n {vdd}
+ 306.3n {vdd} 306.4n 0 316.3n 0 316.4n {vdd} 326.3n {vdd} 326.4n 0 336.3n 0 336.4n {vdd}
+ 346.3n {vdd} 346.4n 0 356.3n 0 356.4n {vdd} 366.3n {vdd} 366.4n 0 386.3n 0 386.4n {vdd}
+ 406.3n {vdd} 406.4n 0 426.3n 0 426.4n {vdd} 446.3n {vdd} 446.4n 0 456.3n 0 456.4n {vdd}
+ 476.3n {vdd} 476.4n 0 546.3n 0 546.4n {vdd} 586.3n {vdd} 586.4n 0 596.3n 0 596.4n {vdd}
+ 616.3n {vdd} 616.4n 0 646.3n 0 646.4n {vdd} 666.3n {vdd} 666.4n 0 706.3n 0 706.4n {vdd}
+ 716.3n {vdd} 716.4n 0 756.3n 0 756.4n {vdd} 766.3n {vdd} 766.4n 0 776.3n 0 776.4n {vdd}
+ 796.3n {vdd} 796.4n 0)
xk1 k1_src vssl vssl vddl vddl k1 sky130_fd_sc_hd__buf_2
vk2 k2_src 0 pwl(0 0 46.3n 0 46.4n {vdd} 56.3n {vdd} 56.4n 0 76.3n 0 76.4n {vdd} 86.3n {vdd} 86.4n 0
+ 96.3n 0 96.4n {vdd} 106.3n {vdd} 106.4n 0 116.3n 0 116.4n {vdd} 126.3n {vdd} 126.4n 0
+ 136.3n 0 136.4n {vdd} 146.3n {vdd} 146.4n 0 156.3n 0 156.4n {vdd} 166.3n {vdd} 166.4n 0
+ 176.3n 0 176.4n {vdd} 186.3n {vdd} 186.4n 0 196.3n 0 196.4n {vdd} 206.3n {vdd} 206.4n 0
+ 216.3n 0 216.4n {vdd} 226.3n {vdd} 226.4n 0 236.3n 0 236.4n {vdd} 246.3n {vdd} 246.4n 0
+ 256.3n 0 256.4n {vdd} 266.3n {vdd} 266.4n 0 276.3n 0 276.4n {vdd} 286.3n {vdd} 286.4n 0
+ 296.3n 0 296.4n {vdd} 306.3n {vdd} 306.4n 0 316.3n 0 316.4n {vdd} 326.3n {vdd} 326.4n 0
+ 336.3n 0 336.4n {vdd} 346.3n {vdd} 346.4n 0 356.3n 0 356.4n {vdd} 366.3n {vdd} 366.4n 0
+ 386.3n 0 386.4n {vdd} 406.3n {vdd} 406.4n 0 436.3n 0 436.4n {vdd} 446.3n {vdd} 446.4n 0
+ 456.3n 0 456.4n {vdd} 476.3n {vdd} 476.4n 0 546.3n 0 546.4n {vdd} 586.3n {vdd} 586.4n 0
+ 596.3n 0 596.4n {vdd} 616.3n {vdd} 616.4n 0 646.3n 0 646.4n {vdd} 676.3n {vdd} 676.4n 0
+ 696.3n 0 696.4n {vdd} 716.3n {vdd} 716.4n 0 756.3n 0 756.4n {vdd} 766.3n {vdd} 766.4n 0
+ 776.3n 0 776.4n {vdd} 796.3n {vdd} 796.4n 0)
xk2 k2_src vssl vssl vddl vddl k2 sky130_fd_sc_hd__buf_2
vk3 k3_src 0 pwl(0 0 56.3n 0 56.4n {vdd} 66.3n {vdd} 66.4n 0 76.3n 0 76.4n {vdd} 86.3n {vdd} 86.4n 0
+ 96.3n 0 96.4n {vdd} 106.3n {vdd} 106.4n 0 116.3n 0 116.4n {vdd} 126.3n {vdd} 126.4n 0
+ 136.3n 0 136.4n {vdd} 146.3n {vdd} 146.4n 0 156.3n 0 156.4n {vdd} 166.3n {vdd} 166.4n 0
+ 176.3n 0 176.4n {vdd} 186.3n {vdd} 186.4n 0 196.3n 0 196.4n {vdd} 206.3n {vdd} 206.4n 0
+ 216.3n 0 216.4n {vdd} 226.3n {vdd} 226.4n 0 236.3n 0 236.4n {vdd} 246.3n {vdd} 246.4n 0
+ 256.3n 0 256.4n {vdd} 266.3n {vdd} 266.4n 0 276.3n 0 276.4n {vdd} 286.3n {vdd} 286.4n 0
+ 296.3n 0 296.4n {vdd} 306.3n {vdd} 306.4n 0 316.3n 0 316.4n {vdd} 326.3n {vdd} 326.4n 0
+ 336.3n 0 336.4n {vdd} 346.3n {vdd} 346.4n 0 356.3n 0 356.4n {vdd} 366.3n {vdd} 366.4n 0
+ 386.3n 0 386.4n {vdd} 406.3n {vdd} 406.4n 0 436.3n 0 436.4n {vdd} 446.3n {vdd} 446.4n 0
+ 456.3n 0 456.4n {vdd} 476.3n {vdd} 476.4n 0 546.3n 0 546.4n {vdd} 616.3n {vdd} 616.4n 0
+ 646.3n 0 646.4n {vdd} 666.3n {vdd} 666.4n 0 696.3n 0 696.4n {vdd} 716.3n {vdd} 716.4n 0
+ 756.3n 0 756.4n {vdd} 766.3n {vdd} 766.4n 0 776.3n 0 776.4n {vdd} 796.3n {vdd} 796.4n 0)
xk3 k3_src vssl vssl vddl vddl k3 sky130_fd_sc_hd__buf_2
vk4 k4_src 0 pwl(0 0 66.3n 0 66.4n {vdd} 86.3n {vdd} 86.4n 0 96.3n 0 96.4n {vdd}
+ 106.3n {vdd} 106.4n 0 116.3n 0 116.4n {vdd} 126.3n {vdd} 126.4n 0 136.3n 0 136.4n {vdd}
+ 146.3n {vdd} 146.4n 0 156.3n 0 156.4n {vdd} 166.3n {vdd} 166.4n 0 176.3n 0 176.4n {vdd}
+ 186.3n {vdd} 186.4n 0 196.3n 0 196.4n {vdd} 206.3n {vdd} 206.4n 0 216.3n 0 216.4n {vdd}
+ 226.3n {vdd} 226.4n 0 236.3n 0 236.4n {vdd} 246.3n {vdd} 246.4n 0 256.3n 0 256.4n {vdd}
+ 266.3n {vdd} 266.4n 0 276.3n 0 276.4n {vdd} 286.3n {vdd} 286.4n 0 296.3n 0 296.4n {vdd}
+ 306.3n {vdd} 306.4n 0 316.3n 0 316.4n {vdd} 326.3n {vdd} 326.4n 0 336.3n 0 336.4n {vdd}
+ 346.3n {vdd} 346.4n 0 356.3n 0 356.4n {vdd} 366.3n {vdd} 366.4n 0 386.3n 0 386.4n {vdd}
+ 406.3n {vdd} 406.4n 0 436.3n 0 436.4n {vdd} 446.3n {vdd} 446.4n 0 456.3n 0 456.4n {vdd}
+ 476.3n {vdd} 476.4n 0 546.3n 0 546.4n {vdd} 586.3n {vdd} 586.4n 0 596.3n 0 596.4n {vdd}
+ 616.3n {vdd} 616.4n 0 646.3n 0 646.4n {vdd} 666.3n {vdd} 666.4n 0 696.3n 0 696.4n {vdd}
+ 716.3n {vdd} 716.4n 0 746.3n 0 746.4n {vdd} 766.3n {vdd} 766.4n 0 776.3n 0 776.4n {vdd}
+ 796.3n {vdd} 796.4n 0)
xk4 k4_src vssl vssl vddl vddl k4 sky130_fd_sc_hd__buf_2
vk5 k5_src 0 pwl(0 0 86.3n 0 86.4n {vdd} 106.3n {vdd} 106.4n 0 116.3n 0 116.4n {vdd}
+ 126.3n {vdd} 126.4n 0 136.3n 0 136.4n {vdd} 146.3n {vdd} 146.4n 0 156.3n 0 156.4n {vdd}
+ 166.3n {vdd} 166.4n 0 176.3n 0 176.4n {vdd} 186.3n {vdd} 186.4n 0 196.3n 0 196.4n {vdd}
+ 206.3n {vdd} 206.4n 0 216.3n 0 216.4n {vdd} 226.3n {vdd} 226.4n 0 236.3n 0 236.4n {vdd}
+ 246.3n {vdd} 246.4n 0 256.3n 0 256.4n {vdd} 266.3n {vdd} 266.4n 0 276.3n 0 276.4n {vdd}
+ 286.3n {vdd} 286.4n 0 296.3n 0 296.4n {vdd} 306.3n {vdd} 306.4n 0 316.3n 0 316.4n {vdd}
+ 326.3n {vdd} 326.4n 0 336.3n 0 336.4n {vdd} 346.3n {vdd} 346.4n 0 356.3n 0 356.4n {vdd}
+ 366.3n {vdd} 366.4n 0 376.3n 0 376.4n {vdd} 406.3n {vdd} 406.4n 0 436.3n 0 436.4n {vdd}
+ 446.3n {vdd} 446.4n 0 456.3n 0 456.4n {vdd} 476.3n {vdd} 476.4n 0 496.3n 0 496.4n {vdd}
+ 506.3n {vdd} 506.4n 0 546.3n 0 546.4n {vdd} 586.3n {vdd} 586.4n 0 596.3n 0 596.4n {vdd}
+ 616.3n {vdd} 616.4n 0 646.3n 0 646.4n {vdd} 666.3n {vdd} 666.4n 0 706.3n 0 706.4n {vdd}
+ 726.3n {vdd} 726.4n 0 756.3n 0 756.4n {vdd} 766.3n {vdd} 766.4n 0 776.3n 0 776.4n {vdd}
+ 796.3n {vdd} 796.4n 0)
xk5 k5_src vssl vssl vddl vddl k5 sky130_fd_sc_hd__buf_2
vk6 k6_src 0 pwl(0 0 106.3n 0 106.4n {vdd} 126.3n {vdd} 126.4n 0 146.3n 0 146.4n {vdd}
+ 166.3n {vdd} 166.4n 0 186.3n 0 186.4n {vdd} 206.3n {vdd} 206.4n 0 226.3n 0 226.4n {vdd}
+ 246.3n {vdd} 246.4n 0 266.3n 0 266.4n {vdd} 286.3n {vdd} 286.4n 0 306.3n 0 306.4n {vdd}
+ 326.3n {vdd} 326.4n 0 346.3n 0 346.4n {vdd} 366.3n {vdd} 366.4n 0 386.3n 0 386.4n {vdd}
+ 406.3n {vdd} 406.4n 0 436.3n 0 436.4n {vdd} 446.3n {vdd} 446.4n 0 476.3n 0 476.4n {vdd}
+ 486.3n {vdd} 486.4n 0 506.3n 0 506.4n {vdd} 526.3n {vdd} 526.4n 0 536.3n 0 536.4n {vdd}
+ 576.3n {vdd} 576.4n 0 656.3n 0 656.4n {vdd} 666.3n {vdd} 666.4n 0 676.3n 0 676.4n {vdd}
+ 696.3n {vdd} 696.4n 0 706.3n 0 706.4n {vdd} 716.3n {vdd} 716.4n 0 776.3n 0 776.4n {vdd})
xk6 k6_src vssl vssl vddl vddl k6 sky130_fd_sc_hd__buf_2
vk7 k7_src 0 pwl(0 0 126.3n 0 126.4n {vdd} 166.3n {vdd} 166.4n 0 206.3n 0 206.4n {vdd}
+ 246.3n {vdd} 246.4n 0 286.3n 0 286.4n {vdd} 326.3n {vdd} 326.4n 0 366.3n 0 366.4n {vdd}
+ 406.3n {vdd} 406.4n 0 446.3n 0 446.4n {vdd} 476.3n {vdd} 476.4n 0 496.3n 0 496.4n {vdd}
+ 516.3n {vdd} 516.4n 0 526.3n 0 526.4n {vdd} 536.3n {vdd} 536.4n 0 546.3n 0 546.4n {vdd}
+ 586.3n {vdd} 586.4n 0 676.3n 0 676.4n {vdd} 686.3n {vdd} 686.4n 0 706.3n 0 706.4n {vdd}
+ 716.3n {vdd} 716.4n 0 726.3n 0 726.4n {vdd} 746.3n {vdd} 746.4n 0 796.3n 0 796.4n {vdd})
xk7 k7_src vssl vssl vddl vddl k7 sky130_fd_sc_hd__buf_2
vk8 k8_src 0 pwl(0 0 166.3n 0 166.4n {vdd} 246.3n {vdd} 246.4n 0 326.3n 0 326.4n {vdd}
+ 406.3n {vdd} 406.4n 0 436.3n 0 436.4n {vdd} 446.3n {vdd} 446.4n 0 456.3n 0 456.4n {vdd}
+ 466.3n {vdd} 466.4n 0 486.3n 0 486.4n {vdd} 506.3n {vdd} 506.4n 0 516.3n 0 516.4n {vdd}
+ 526.3n {vdd} 526.4n 0 556.3n 0 556.4n {vdd} 566.3n {vdd} 566.4n 0 596.3n 0 596.4n {vdd}
+ 606.3n {vdd} 606.4n 0 626.3n 0 626.4n {vdd} 636.3n {vdd} 636.4n 0 646.3n 0 646.4n {vdd}
+ 656.3n {vdd} 656.4n 0 686.3n 0 686.4n {vdd} 696.3n {vdd} 696.4n 0 706.3n 0 706.4n {vdd}
+ 716.3n {vdd} 716.4n 0 726.3n 0 726.4n {vdd} 746.3n {vdd} 746.4n 0 786.3n 0 786.4n {vdd})
xk8 k8_src vssl vssl vddl vddl k8 sky130_fd_sc_hd__buf_2
vk9 k9_src 0 pwl(0 0 246.3n 0 246.4n {vdd} 406.3n {vdd} 406.4n 0 436.3n 0 436.4n {vdd}
+ 446.3n {vdd} 446.4n 0 486.3n 0 486.4n {vdd} 506.3n {vdd} 506.4n 0 516.3n 0 516.4n {vdd}
+ 566.3n {vdd} 566.4n 0 576.3n 0 576.4n {vdd} 586.3n {vdd} 586.4n 0 596.3n 0 596.4n {vdd}
+ 606.3n {vdd} 606.4n 0 656.3n 0 656.4n {vdd} 666.3n {vdd} 666.4n 0 676.3n 0 676.4n {vdd}
+ 686.3n {vdd} 686.4n 0 736.3n 0 736.4n {vdd} 746.3n {vdd} 746.4n 0 756.3n 0 756.4n {vdd}
+ 776.3n {vdd} 776.4n 0)
xk9 k9_src vssl vssl vddl vddl k9 sky130_fd_sc_hd__buf_2

* device under test and the detector inputs it drives
xdut fb k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 d_p d_n vddq vss dtc
xload_p d_p vss vss vddq vddq nc_p sky130_fd_sc_hd__inv_1
xload_n d_n vss vss vddq vddq nc_n sky130_fd_sc_hd__inv_1
cload_p d_p vss 3f
cload_n d_n vss 3f

* only the nodes that the measures read
.save v(fb) v(d_p) v(d_n) v(vddq_pin) i(vsup)
.tran 2p 805n 0 200p
* A mismatch sample needs only the INL, so it measures the ordered sweep up to code 576 and stops there.
* Every code it measures sees the same history as in the nominal run.
.csparam mismatch_on = {MC_MM_SWITCH}

.control
set num_threads=1
if mismatch_on
  tran 2p 275n 0 200p
  let ordered = 26
else
  run
  let ordered = 38
end

* ordered sweep
compose codes values 0 1 2 4 8 16 28 32 63 64 127 128 191 192 255 256 319 320 383 384 447 448 511 512 575 576 639 640 703 704 767 768 831 832 895 896 928 1023
echo "code delay_ps skew_ps" > dtc_delays.txt
let half = v(vddq_pin)[0]/2
let i = 0
while i < ordered
  let edge = i + 3
  meas tran t_in when v(fb)=half rise=$&edge
  * t_in only opens the windows below. A long time keeps six digits in a meas result,
  * so each delay is taken by one trig and targ measure.
  let start = t_in - 1n
  meas tran delay trig v(fb) val=half rise=1 td=$&start targ v(d_p) val=half rise=1 td=$&t_in
  meas tran skew trig v(d_p) val=half rise=1 td=$&t_in targ v(d_n) val=half fall=1 td=$&t_in
  let code = codes[i]
  let delay_ps = delay*1e12
  let skew_ps = skew*1e12
  echo "$&code $&delay_ps $&skew_ps" >> dtc_delays.txt
  let i = i + 1
end

if mismatch_on
  echo "skipped on a mismatch sample" > dtc_supply.txt
  echo "skipped on a mismatch sample" > dtc_random.txt
else
  * supply power over the ordered sweep
  meas tran dtc_current avg i(vsup) from=21n to=401n
  let power_mw = -dtc_current*v(vddq_pin)[0]*1e3
  echo "power_mw = $&power_mw"

  * supply sensitivity: 1023 then 0 at vddq + 10 mV, then 0 back at vddq, against the last sweep edge
  echo "code vddq_mv delay_ps" > dtc_supply.txt
  compose supply_codes values 1023 1023 0 0
  compose supply_steps values 0 10 10 0
  let i = 0
  while i < 4
    let edge = i + 40
    meas tran t_in when v(fb)=half rise=$&edge
    let start = t_in - 1n
    let step = supply_steps[i]
    let level = half + step/2000
    meas tran delay trig v(fb) val=half rise=1 td=$&start targ v(d_p) val=$&level rise=1 td=$&t_in
    let code = supply_codes[i]
    let delay_ps = delay*1e12
    echo "$&code $&step $&delay_ps" >> dtc_supply.txt
    let i = i + 1
  end

  * random-order sweep
  echo "code delay_ps skew_ps" > dtc_random.txt
  compose random_codes values 2 895 128 447 191 64 768 928 192 832 640 576 767 1023 255 703 8 831 63 1 256 0 319 639 4 704 320 28 511 32 384 896 16 575 512 127 383 448
  let i = 0
  while i < 38
    let edge = i + 44
    meas tran t_in when v(fb)=half rise=$&edge
    let start = t_in - 1n
    meas tran delay trig v(fb) val=half rise=1 td=$&start targ v(d_p) val=half rise=1 td=$&t_in
    meas tran skew trig v(d_p) val=half rise=1 td=$&t_in targ v(d_n) val=half fall=1 td=$&t_in
    let code = random_codes[i]
    let delay_ps = delay*1e12
    let skew_ps = skew*1e12
    echo "$&code $&delay_ps $&skew_ps" >> dtc_random.txt
    let i = i + 1
  end
end
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
