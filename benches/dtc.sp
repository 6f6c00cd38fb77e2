DTC delay against code, one code a reference cycle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/decap_mos.spice
.include spice/dtc.spice
.include benches/package.spice
.param vdd=1.8
* trtol=1 holds the scatter of a repeated delay near 0.1 ps. The default left 0.4 ps.
.options method=trap reltol=1e-4 trtol=1

* supplies
vsup vddd_pin 0 {vdd}
xpkg vddd_pin vddd 0 package_supply
vdrv vdrv_pin 0 {vdd}
xpkg_drv vdrv_pin vdrv 0 package_supply

* feedback edge as the selector gives it: 100 MHz, high for 5 ns
vfb fb_src 0 pulse(0 {vdd} 1n 150p 150p 4.85n 10n)
xfb1 fb_src 0 0 vdrv vdrv fb_mid sky130_fd_sc_hd__buf_2
xfb2 fb_mid 0 0 vdrv vdrv fb sky130_fd_sc_hd__buf_2

* code bits, changed 0.3 ns after each falling edge of fb (79 codes, ascending)
* The first 2 cycles hold code 0 and are not measured, because the first edge after the
* operating point starts from a state that no later edge sees.
vk0 k0_src 0 pwl(0 0 26.3n 0 26.4n {vdd} 36.3n {vdd} 36.4n 0 46.3n 0 46.4n {vdd} 56.3n {vdd} 56.4n 0
+ 66.3n 0 66.4n {vdd} 76.3n {vdd} 76.4n 0 86.3n 0 86.4n {vdd} 96.3n {vdd} 96.4n 0
+ 106.3n 0 106.4n {vdd} 116.3n {vdd} 116.4n 0 126.3n 0 126.4n {vdd} 136.3n {vdd} 136.4n 0
+ 146.3n 0 146.4n {vdd} 156.3n {vdd} 156.4n 0 166.3n 0 166.4n {vdd} 176.3n {vdd} 176.4n 0
+ 186.3n 0 186.4n {vdd} 196.3n {vdd} 196.4n 0 206.3n 0 206.4n {vdd} 216.3n {vdd} 216.4n 0
+ 226.3n 0 226.4n {vdd} 236.3n {vdd} 236.4n 0 246.3n 0 246.4n {vdd} 256.3n {vdd} 256.4n 0
+ 266.3n 0 266.4n {vdd} 276.3n {vdd} 276.4n 0 286.3n 0 286.4n {vdd} 296.3n {vdd} 296.4n 0
+ 306.3n 0 306.4n {vdd} 316.3n {vdd} 316.4n 0 326.3n 0 326.4n {vdd} 336.3n {vdd} 336.4n 0
+ 346.3n 0 346.4n {vdd} 356.3n {vdd} 356.4n 0 376.3n 0 376.4n {vdd} 386.3n {vdd} 386.4n 0
+ 406.3n 0 406.4n {vdd} 416.3n {vdd} 416.4n 0 436.3n 0 436.4n {vdd} 446.3n {vdd} 446.4n 0
+ 466.3n 0 466.4n {vdd} 476.3n {vdd} 476.4n 0 496.3n 0 496.4n {vdd} 506.3n {vdd} 506.4n 0
+ 526.3n 0 526.4n {vdd} 536.3n {vdd} 536.4n 0 556.3n 0 556.4n {vdd} 566.3n {vdd} 566.4n 0
+ 586.3n 0 586.4n {vdd} 596.3n {vdd} 596.4n 0 616.3n 0 616.4n {vdd} 626.3n {vdd} 626.4n 0
+ 646.3n 0 646.4n {vdd} 656.3n {vdd} 656.4n 0 676.3n 0 676.4n {vdd} 686.3n {vdd} 686.4n 0
+ 706.3n 0 706.4n {vdd} 716.3n {vdd} 716.4n 0 736.3n 0 736.4n {vdd} 746.3n {vdd} 746.4n 0
+ 766.3n 0 766.4n {vdd} 776.3n {vdd} 776.4n 0 796.3n 0 796.4n {vdd})
xk0 k0_src 0 0 vdrv vdrv k0 sky130_fd_sc_hd__buf_2
vk1 k1_src 0 pwl(0 0 36.3n 0 36.4n {vdd} 56.3n {vdd} 56.4n 0 76.3n 0 76.4n {vdd} 96.3n {vdd} 96.4n 0
+ 116.3n 0 116.4n {vdd} 136.3n {vdd} 136.4n 0 156.3n 0 156.4n {vdd} 176.3n {vdd} 176.4n 0
+ 196.3n 0 196.4n {vdd} 216.3n {vdd} 216.4n 0 236.3n 0 236.4n {vdd} 256.3n {vdd} 256.4n 0
+ 276.3n 0 276.4n {vdd} 296.3n {vdd} 296.4n 0 316.3n 0 316.4n {vdd} 336.3n {vdd} 336.4n 0
+ 346.3n 0 346.4n {vdd} 356.3n {vdd} 356.4n 0 376.3n 0 376.4n {vdd} 386.3n {vdd} 386.4n 0
+ 406.3n 0 406.4n {vdd} 416.3n {vdd} 416.4n 0 436.3n 0 436.4n {vdd} 446.3n {vdd} 446.4n 0
+ 466.3n 0 466.4n {vdd} 476.3n {vdd} 476.4n 0 496.3n 0 496.4n {vdd} 506.3n {vdd} 506.4n 0
+ 526.3n 0 526.4n {vdd} 536.3n {vdd} 536.4n 0 556.3n 0 556.4n {vdd} 566.3n {vdd} 566.4n 0
+ 586.3n 0 586.4n {vdd} 596.3n {vdd} 596.4n 0 616.3n 0 616.4n {vdd} 626.3n {vdd} 626.4n 0
+ 646.3n 0 646.4n {vdd} 656.3n {vdd} 656.4n 0 676.3n 0 676.4n {vdd} 686.3n {vdd} 686.4n 0
+ 706.3n 0 706.4n {vdd} 716.3n {vdd} 716.4n 0 736.3n 0 736.4n {vdd} 746.3n {vdd} 746.4n 0
+ 766.3n 0 766.4n {vdd} 776.3n {vdd} 776.4n 0 796.3n 0 796.4n {vdd})
xk1 k1_src 0 0 vdrv vdrv k1 sky130_fd_sc_hd__buf_2
vk2 k2_src 0 pwl(0 0 56.3n 0 56.4n {vdd} 96.3n {vdd} 96.4n 0 136.3n 0 136.4n {vdd}
+ 176.3n {vdd} 176.4n 0 216.3n 0 216.4n {vdd} 256.3n {vdd} 256.4n 0 296.3n 0 296.4n {vdd}
+ 336.3n {vdd} 336.4n 0 346.3n 0 346.4n {vdd} 356.3n {vdd} 356.4n 0 376.3n 0 376.4n {vdd}
+ 386.3n {vdd} 386.4n 0 406.3n 0 406.4n {vdd} 416.3n {vdd} 416.4n 0 436.3n 0 436.4n {vdd}
+ 446.3n {vdd} 446.4n 0 466.3n 0 466.4n {vdd} 476.3n {vdd} 476.4n 0 496.3n 0 496.4n {vdd}
+ 506.3n {vdd} 506.4n 0 526.3n 0 526.4n {vdd} 536.3n {vdd} 536.4n 0 556.3n 0 556.4n {vdd}
+ 566.3n {vdd} 566.4n 0 586.3n 0 586.4n {vdd} 596.3n {vdd} 596.4n 0 616.3n 0 616.4n {vdd}
+ 626.3n {vdd} 626.4n 0 646.3n 0 646.4n {vdd} 656.3n {vdd} 656.4n 0 676.3n 0 676.4n {vdd}
+ 686.3n {vdd} 686.4n 0 706.3n 0 706.4n {vdd} 716.3n {vdd} 716.4n 0 736.3n 0 736.4n {vdd}
+ 746.3n {vdd} 746.4n 0 766.3n 0 766.4n {vdd} 776.3n {vdd} 776.4n 0 796.3n 0 796.4n {vdd})
xk2 k2_src 0 0 vdrv vdrv k2 sky130_fd_sc_hd__buf_2
vk3 k3_src 0 pwl(0 0 96.3n 0 96.4n {vdd} 176.3n {vdd} 176.4n 0 256.3n 0 256.4n {vdd}
+ 336.3n {vdd} 336.4n 0 346.3n 0 346.4n {vdd} 356.3n {vdd} 356.4n 0 376.3n 0 376.4n {vdd}
+ 386.3n {vdd} 386.4n 0 406.3n 0 406.4n {vdd} 416.3n {vdd} 416.4n 0 436.3n 0 436.4n {vdd}
+ 446.3n {vdd} 446.4n 0 466.3n 0 466.4n {vdd} 476.3n {vdd} 476.4n 0 496.3n 0 496.4n {vdd}
+ 506.3n {vdd} 506.4n 0 526.3n 0 526.4n {vdd} 536.3n {vdd} 536.4n 0 556.3n 0 556.4n {vdd}
+ 566.3n {vdd} 566.4n 0 586.3n 0 586.4n {vdd} 596.3n {vdd} 596.4n 0 616.3n 0 616.4n {vdd}
+ 626.3n {vdd} 626.4n 0 646.3n 0 646.4n {vdd} 656.3n {vdd} 656.4n 0 676.3n 0 676.4n {vdd}
+ 686.3n {vdd} 686.4n 0 706.3n 0 706.4n {vdd} 716.3n {vdd} 716.4n 0 736.3n 0 736.4n {vdd}
+ 746.3n {vdd} 746.4n 0 766.3n 0 766.4n {vdd} 776.3n {vdd} 776.4n 0 796.3n 0 796.4n {vdd})
xk3 k3_src 0 0 vdrv vdrv k3 sky130_fd_sc_hd__buf_2
vk4 k4_src 0 pwl(0 0 176.3n 0 176.4n {vdd} 336.3n {vdd} 336.4n 0 346.3n 0 346.4n {vdd}
+ 356.3n {vdd} 356.4n 0 376.3n 0 376.4n {vdd} 386.3n {vdd} 386.4n 0 406.3n 0 406.4n {vdd}
+ 416.3n {vdd} 416.4n 0 436.3n 0 436.4n {vdd} 446.3n {vdd} 446.4n 0 466.3n 0 466.4n {vdd}
+ 476.3n {vdd} 476.4n 0 496.3n 0 496.4n {vdd} 506.3n {vdd} 506.4n 0 526.3n 0 526.4n {vdd}
+ 536.3n {vdd} 536.4n 0 556.3n 0 556.4n {vdd} 566.3n {vdd} 566.4n 0 586.3n 0 586.4n {vdd}
+ 596.3n {vdd} 596.4n 0 616.3n 0 616.4n {vdd} 626.3n {vdd} 626.4n 0 646.3n 0 646.4n {vdd}
+ 656.3n {vdd} 656.4n 0 676.3n 0 676.4n {vdd} 686.3n {vdd} 686.4n 0 706.3n 0 706.4n {vdd}
+ 716.3n {vdd} 716.4n 0 736.3n 0 736.4n {vdd} 746.3n {vdd} 746.4n 0 766.3n 0 766.4n {vdd}
+ 776.3n {vdd} 776.4n 0 796.3n 0 796.4n {vdd})
xk4 k4_src 0 0 vdrv vdrv k4 sky130_fd_sc_hd__buf_2
vk5 k5_src 0 pwl(0 0 336.3n 0 336.4n {vdd} 356.3n {vdd} 356.4n 0 366.3n 0 366.4n {vdd}
+ 386.3n {vdd} 386.4n 0 396.3n 0 396.4n {vdd} 416.3n {vdd} 416.4n 0 426.3n 0 426.4n {vdd}
+ 446.3n {vdd} 446.4n 0 456.3n 0 456.4n {vdd} 476.3n {vdd} 476.4n 0 486.3n 0 486.4n {vdd}
+ 506.3n {vdd} 506.4n 0 516.3n 0 516.4n {vdd} 536.3n {vdd} 536.4n 0 546.3n 0 546.4n {vdd}
+ 566.3n {vdd} 566.4n 0 576.3n 0 576.4n {vdd} 596.3n {vdd} 596.4n 0 606.3n 0 606.4n {vdd}
+ 626.3n {vdd} 626.4n 0 636.3n 0 636.4n {vdd} 656.3n {vdd} 656.4n 0 666.3n 0 666.4n {vdd}
+ 686.3n {vdd} 686.4n 0 696.3n 0 696.4n {vdd} 716.3n {vdd} 716.4n 0 726.3n 0 726.4n {vdd}
+ 746.3n {vdd} 746.4n 0 756.3n 0 756.4n {vdd} 776.3n {vdd} 776.4n 0 786.3n 0 786.4n {vdd})
xk5 k5_src 0 0 vdrv vdrv k5 sky130_fd_sc_hd__buf_2
vk6 k6_src 0 pwl(0 0 356.3n 0 356.4n {vdd} 386.3n {vdd} 386.4n 0 416.3n 0 416.4n {vdd}
+ 446.3n {vdd} 446.4n 0 476.3n 0 476.4n {vdd} 506.3n {vdd} 506.4n 0 536.3n 0 536.4n {vdd}
+ 566.3n {vdd} 566.4n 0 596.3n 0 596.4n {vdd} 626.3n {vdd} 626.4n 0 656.3n 0 656.4n {vdd}
+ 686.3n {vdd} 686.4n 0 716.3n 0 716.4n {vdd} 746.3n {vdd} 746.4n 0 776.3n 0 776.4n {vdd})
xk6 k6_src 0 0 vdrv vdrv k6 sky130_fd_sc_hd__buf_2
vk7 k7_src 0 pwl(0 0 386.3n 0 386.4n {vdd} 446.3n {vdd} 446.4n 0 506.3n 0 506.4n {vdd}
+ 566.3n {vdd} 566.4n 0 626.3n 0 626.4n {vdd} 686.3n {vdd} 686.4n 0 746.3n 0 746.4n {vdd})
xk7 k7_src 0 0 vdrv vdrv k7 sky130_fd_sc_hd__buf_2
vk8 k8_src 0 pwl(0 0 446.3n 0 446.4n {vdd} 566.3n {vdd} 566.4n 0 686.3n 0 686.4n {vdd})
xk8 k8_src 0 0 vdrv vdrv k8 sky130_fd_sc_hd__buf_2
vk9 k9_src 0 pwl(0 0 566.3n 0 566.4n {vdd})
xk9 k9_src 0 0 vdrv vdrv k9 sky130_fd_sc_hd__buf_2

* device under test and the detector inputs it drives
xdut fb k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 d_p d_n vddd 0 dtc
xload_p d_p 0 0 vdrv vdrv nc_p sky130_fd_sc_hd__inv_1
xload_n d_n 0 0 vdrv vdrv nc_n sky130_fd_sc_hd__inv_1
cload_p d_p 0 3f
cload_n d_n 0 3f

.tran 2p 810n 0 200p


.control
run
* supply power over the evenly spaced part of the sweep, whose mean code is near 540
meas tran dtc_current avg i(vsup) from=360n to=810n
let power_mw = -dtc_current*v(vddd_pin)[0]*1e3
echo "power_mw = $&power_mw"
compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 63 64 96 127 128 160 191 192 224 255 256 288 319 320 352 383 384 416 447 448 480 511 512 544 575 576 608 639 640 672 703 704 736 767 768 800 831 832 864 895 896 928 959 960 992 1023
echo "code delay_ps skew_ps" > dtc_delays.txt
let half = v(vddd_pin)[0]/2
let i = 0
while i < 79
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
rusage
.endc
.end
