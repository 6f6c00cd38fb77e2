plumb-edge logic smoke test: pll_top_cosim in d_cosim with a fixed reference, feedback and early decisions

* stimulus, 100 MHz reference, feedback 2.5 ns behind it, early decisions only
vref ref_a 0 pulse(0 1.8 0 20p 20p 4.98n 10n)
vfb fb_a 0 pulse(0 1.8 2.5n 20p 20p 4.98n 10n)
vearly early_a 0 1.8
vlate late_a 0 0
vrstn rstn_a 0 pwl(0 0 1n 0 1.02n 1.8)

* One threshold for clocks and data, because a band between in_low and in_high gives the logic two
* edges per transition.
aadc [rstn_a late_a early_a fb_a ref_a] [din4 din3 din2 din1 din0] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

alogic [din4 din3 din2 din1 din0] [dout59 dout58 dout57 dout56 dout55 dout54 dout53 dout52 dout51 dout50 dout49 dout48 dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39 dout38 dout37 dout36 dout35 dout34 dout33 dout32 dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] logic
* The vvp is built by the rtl make target (iverilog -g2012 -s pll_top_cosim) and found from the repository root.
.model logic d_cosim simulation="ivlng" sim_args=["build/rtl/pll_top_cosim.vvp"] delay=1p

adac [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28 dout29 dout30 dout31 dout32 dout33 dout34 dout35 dout36 dout37 dout38 dout39 dout40 dout41 dout42 dout43 dout44 dout45 dout46 dout47 dout48 dout49 dout50 dout51 dout52 dout53 dout54 dout55 dout56 dout57 dout58 dout59] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

.control
tran 10p 40n
meas tran b0_reset find v(q0) at=2n
meas tran b1_reset find v(q1) at=2n
meas tran b2_reset find v(q2) at=2n
meas tran b3_reset find v(q3) at=2n
meas tran b4_reset find v(q4) at=2n
meas tran b5_reset find v(q5) at=2n
meas tran b6_reset find v(q6) at=2n
meas tran b7_reset find v(q7) at=2n
meas tran b8_reset find v(q8) at=2n
meas tran b9_reset find v(q9) at=2n
meas tran b10_reset find v(q10) at=2n
meas tran b11_reset find v(q11) at=2n
meas tran b12_reset find v(q12) at=2n
meas tran b13_reset find v(q13) at=2n
meas tran b14_reset find v(q14) at=2n
meas tran b15_reset find v(q15) at=2n
meas tran b16_reset find v(q16) at=2n
meas tran b17_reset find v(q17) at=2n
meas tran b18_reset find v(q18) at=2n
meas tran b19_reset find v(q19) at=2n
meas tran b20_reset find v(q20) at=2n
meas tran b21_reset find v(q21) at=2n
meas tran b22_reset find v(q22) at=2n
meas tran b23_reset find v(q23) at=2n
meas tran b24_reset find v(q24) at=2n
meas tran b25_reset find v(q25) at=2n
meas tran b26_reset find v(q26) at=2n
meas tran b27_reset find v(q27) at=2n
meas tran b28_reset find v(q28) at=2n
meas tran b29_reset find v(q29) at=2n
meas tran b30_reset find v(q30) at=2n
meas tran b31_reset find v(q31) at=2n
meas tran b32_reset find v(q32) at=2n
meas tran b33_reset find v(q33) at=2n
meas tran b34_reset find v(q34) at=2n
meas tran b35_reset find v(q35) at=2n
meas tran b36_reset find v(q36) at=2n
meas tran b37_reset find v(q37) at=2n
meas tran b38_reset find v(q38) at=2n
meas tran b39_reset find v(q39) at=2n
meas tran b40_reset find v(q40) at=2n
meas tran b41_reset find v(q41) at=2n
meas tran b42_reset find v(q42) at=2n
meas tran b43_reset find v(q43) at=2n
meas tran b44_reset find v(q44) at=2n
meas tran b45_reset find v(q45) at=2n
meas tran b46_reset find v(q46) at=2n
meas tran b47_reset find v(q47) at=2n
meas tran b48_reset find v(q48) at=2n
meas tran b49_reset find v(q49) at=2n
meas tran b50_reset find v(q50) at=2n
meas tran b51_reset find v(q51) at=2n
meas tran b52_reset find v(q52) at=2n
meas tran b53_reset find v(q53) at=2n
meas tran b54_reset find v(q54) at=2n
meas tran b55_reset find v(q55) at=2n
meas tran b56_reset find v(q56) at=2n
meas tran b57_reset find v(q57) at=2n
meas tran b58_reset find v(q58) at=2n
meas tran b59_reset find v(q59) at=2n
meas tran b0_edge1 find v(q0) at=5n
meas tran b1_edge1 find v(q1) at=5n
meas tran b2_edge1 find v(q2) at=5n
meas tran b3_edge1 find v(q3) at=5n
meas tran b4_edge1 find v(q4) at=5n
meas tran b5_edge1 find v(q5) at=5n
meas tran b6_edge1 find v(q6) at=5n
meas tran b7_edge1 find v(q7) at=5n
meas tran b8_edge1 find v(q8) at=5n
meas tran b9_edge1 find v(q9) at=5n
meas tran b10_edge1 find v(q10) at=5n
meas tran b11_edge1 find v(q11) at=5n
meas tran b12_edge1 find v(q12) at=5n
meas tran b13_edge1 find v(q13) at=5n
meas tran b14_edge1 find v(q14) at=5n
meas tran b15_edge1 find v(q15) at=5n
meas tran b16_edge1 find v(q16) at=5n
meas tran b17_edge1 find v(q17) at=5n
meas tran b18_edge1 find v(q18) at=5n
meas tran b19_edge1 find v(q19) at=5n
meas tran b20_edge1 find v(q20) at=5n
meas tran b21_edge1 find v(q21) at=5n
meas tran b22_edge1 find v(q22) at=5n
meas tran b23_edge1 find v(q23) at=5n
meas tran b24_edge1 find v(q24) at=5n
meas tran b25_edge1 find v(q25) at=5n
meas tran b26_edge1 find v(q26) at=5n
meas tran b27_edge1 find v(q27) at=5n
meas tran b28_edge1 find v(q28) at=5n
meas tran b29_edge1 find v(q29) at=5n
meas tran b30_edge1 find v(q30) at=5n
meas tran b31_edge1 find v(q31) at=5n
meas tran b32_edge1 find v(q32) at=5n
meas tran b33_edge1 find v(q33) at=5n
meas tran b34_edge1 find v(q34) at=5n
meas tran b35_edge1 find v(q35) at=5n
meas tran b36_edge1 find v(q36) at=5n
meas tran b37_edge1 find v(q37) at=5n
meas tran b38_edge1 find v(q38) at=5n
meas tran b39_edge1 find v(q39) at=5n
meas tran b40_edge1 find v(q40) at=5n
meas tran b41_edge1 find v(q41) at=5n
meas tran b42_edge1 find v(q42) at=5n
meas tran b43_edge1 find v(q43) at=5n
meas tran b44_edge1 find v(q44) at=5n
meas tran b45_edge1 find v(q45) at=5n
meas tran b46_edge1 find v(q46) at=5n
meas tran b47_edge1 find v(q47) at=5n
meas tran b48_edge1 find v(q48) at=5n
meas tran b49_edge1 find v(q49) at=5n
meas tran b50_edge1 find v(q50) at=5n
meas tran b51_edge1 find v(q51) at=5n
meas tran b52_edge1 find v(q52) at=5n
meas tran b53_edge1 find v(q53) at=5n
meas tran b54_edge1 find v(q54) at=5n
meas tran b55_edge1 find v(q55) at=5n
meas tran b56_edge1 find v(q56) at=5n
meas tran b57_edge1 find v(q57) at=5n
meas tran b58_edge1 find v(q58) at=5n
meas tran b59_edge1 find v(q59) at=5n
meas tran b0_fall1 find v(q0) at=9n
meas tran b1_fall1 find v(q1) at=9n
meas tran b2_fall1 find v(q2) at=9n
meas tran b3_fall1 find v(q3) at=9n
meas tran b4_fall1 find v(q4) at=9n
meas tran b5_fall1 find v(q5) at=9n
meas tran b6_fall1 find v(q6) at=9n
meas tran b7_fall1 find v(q7) at=9n
meas tran b8_fall1 find v(q8) at=9n
meas tran b9_fall1 find v(q9) at=9n
meas tran b10_fall1 find v(q10) at=9n
meas tran b11_fall1 find v(q11) at=9n
meas tran b12_fall1 find v(q12) at=9n
meas tran b13_fall1 find v(q13) at=9n
meas tran b14_fall1 find v(q14) at=9n
meas tran b15_fall1 find v(q15) at=9n
meas tran b16_fall1 find v(q16) at=9n
meas tran b17_fall1 find v(q17) at=9n
meas tran b18_fall1 find v(q18) at=9n
meas tran b19_fall1 find v(q19) at=9n
meas tran b20_fall1 find v(q20) at=9n
meas tran b21_fall1 find v(q21) at=9n
meas tran b22_fall1 find v(q22) at=9n
meas tran b23_fall1 find v(q23) at=9n
meas tran b24_fall1 find v(q24) at=9n
meas tran b25_fall1 find v(q25) at=9n
meas tran b26_fall1 find v(q26) at=9n
meas tran b27_fall1 find v(q27) at=9n
meas tran b28_fall1 find v(q28) at=9n
meas tran b29_fall1 find v(q29) at=9n
meas tran b30_fall1 find v(q30) at=9n
meas tran b31_fall1 find v(q31) at=9n
meas tran b32_fall1 find v(q32) at=9n
meas tran b33_fall1 find v(q33) at=9n
meas tran b34_fall1 find v(q34) at=9n
meas tran b35_fall1 find v(q35) at=9n
meas tran b36_fall1 find v(q36) at=9n
meas tran b37_fall1 find v(q37) at=9n
meas tran b38_fall1 find v(q38) at=9n
meas tran b39_fall1 find v(q39) at=9n
meas tran b40_fall1 find v(q40) at=9n
meas tran b41_fall1 find v(q41) at=9n
meas tran b42_fall1 find v(q42) at=9n
meas tran b43_fall1 find v(q43) at=9n
meas tran b44_fall1 find v(q44) at=9n
meas tran b45_fall1 find v(q45) at=9n
meas tran b46_fall1 find v(q46) at=9n
meas tran b47_fall1 find v(q47) at=9n
meas tran b48_fall1 find v(q48) at=9n
meas tran b49_fall1 find v(q49) at=9n
meas tran b50_fall1 find v(q50) at=9n
meas tran b51_fall1 find v(q51) at=9n
meas tran b52_fall1 find v(q52) at=9n
meas tran b53_fall1 find v(q53) at=9n
meas tran b54_fall1 find v(q54) at=9n
meas tran b55_fall1 find v(q55) at=9n
meas tran b56_fall1 find v(q56) at=9n
meas tran b57_fall1 find v(q57) at=9n
meas tran b58_fall1 find v(q58) at=9n
meas tran b59_fall1 find v(q59) at=9n
meas tran b0_late find v(q0) at=36n
meas tran b1_late find v(q1) at=36n
meas tran b2_late find v(q2) at=36n
meas tran b3_late find v(q3) at=36n
meas tran b4_late find v(q4) at=36n
meas tran b5_late find v(q5) at=36n
meas tran b6_late find v(q6) at=36n
meas tran b7_late find v(q7) at=36n
meas tran b8_late find v(q8) at=36n
meas tran b9_late find v(q9) at=36n
meas tran b10_late find v(q10) at=36n
meas tran b11_late find v(q11) at=36n
meas tran b12_late find v(q12) at=36n
meas tran b13_late find v(q13) at=36n
meas tran b14_late find v(q14) at=36n
meas tran b15_late find v(q15) at=36n
meas tran b16_late find v(q16) at=36n
meas tran b17_late find v(q17) at=36n
meas tran b18_late find v(q18) at=36n
meas tran b19_late find v(q19) at=36n
meas tran b20_late find v(q20) at=36n
meas tran b21_late find v(q21) at=36n
meas tran b22_late find v(q22) at=36n
meas tran b23_late find v(q23) at=36n
meas tran b24_late find v(q24) at=36n
meas tran b25_late find v(q25) at=36n
meas tran b26_late find v(q26) at=36n
meas tran b27_late find v(q27) at=36n
meas tran b28_late find v(q28) at=36n
meas tran b29_late find v(q29) at=36n
meas tran b30_late find v(q30) at=36n
meas tran b31_late find v(q31) at=36n
meas tran b32_late find v(q32) at=36n
meas tran b33_late find v(q33) at=36n
meas tran b34_late find v(q34) at=36n
meas tran b35_late find v(q35) at=36n
meas tran b36_late find v(q36) at=36n
meas tran b37_late find v(q37) at=36n
meas tran b38_late find v(q38) at=36n
meas tran b39_late find v(q39) at=36n
meas tran b40_late find v(q40) at=36n
meas tran b41_late find v(q41) at=36n
meas tran b42_late find v(q42) at=36n
meas tran b43_late find v(q43) at=36n
meas tran b44_late find v(q44) at=36n
meas tran b45_late find v(q45) at=36n
meas tran b46_late find v(q46) at=36n
meas tran b47_late find v(q47) at=36n
meas tran b48_late find v(q48) at=36n
meas tran b49_late find v(q49) at=36n
meas tran b50_late find v(q50) at=36n
meas tran b51_late find v(q51) at=36n
meas tran b52_late find v(q52) at=36n
meas tran b53_late find v(q53) at=36n
meas tran b54_late find v(q54) at=36n
meas tran b55_late find v(q55) at=36n
meas tran b56_late find v(q56) at=36n
meas tran b57_late find v(q57) at=36n
meas tran b58_late find v(q58) at=36n
meas tran b59_late find v(q59) at=36n
let ptr_reset = 2*b4_reset + b3_reset
let modulus_reset = b2_reset
let code_reset = 1*b5_reset + 2*b6_reset + 4*b7_reset + 8*b8_reset + 16*b9_reset + 32*b10_reset + 64*b11_reset + 128*b12_reset + 256*b13_reset + 512*b14_reset
let fine_reset = 16*(b21_reset + b22_reset + b23_reset + b24_reset + b25_reset + b26_reset + b27_reset + b28_reset + b29_reset + b30_reset + b31_reset + b32_reset + b33_reset + b34_reset + b35_reset + b36_reset + b37_reset + b38_reset + b39_reset + b40_reset + b41_reset + b42_reset + b43_reset + b44_reset + b45_reset + b46_reset + b47_reset + b48_reset + b49_reset + b50_reset + b51_reset) + 1*b52_reset + 2*b53_reset + 4*b54_reset + 8*b55_reset + b56_reset + b57_reset + b58_reset - 1
let lock_reset = b59_reset
echo "ptr_reset = $&ptr_reset"
echo "modulus_reset = $&modulus_reset"
echo "code_reset = $&code_reset"
echo "fine_reset = $&fine_reset"
echo "lock_reset = $&lock_reset"
let ptr_edge1 = 2*b4_edge1 + b3_edge1
let modulus_edge1 = b2_edge1
let code_edge1 = 1*b5_edge1 + 2*b6_edge1 + 4*b7_edge1 + 8*b8_edge1 + 16*b9_edge1 + 32*b10_edge1 + 64*b11_edge1 + 128*b12_edge1 + 256*b13_edge1 + 512*b14_edge1
let fine_edge1 = 16*(b21_edge1 + b22_edge1 + b23_edge1 + b24_edge1 + b25_edge1 + b26_edge1 + b27_edge1 + b28_edge1 + b29_edge1 + b30_edge1 + b31_edge1 + b32_edge1 + b33_edge1 + b34_edge1 + b35_edge1 + b36_edge1 + b37_edge1 + b38_edge1 + b39_edge1 + b40_edge1 + b41_edge1 + b42_edge1 + b43_edge1 + b44_edge1 + b45_edge1 + b46_edge1 + b47_edge1 + b48_edge1 + b49_edge1 + b50_edge1 + b51_edge1) + 1*b52_edge1 + 2*b53_edge1 + 4*b54_edge1 + 8*b55_edge1 + b56_edge1 + b57_edge1 + b58_edge1 - 1
let lock_edge1 = b59_edge1
echo "ptr_edge1 = $&ptr_edge1"
echo "modulus_edge1 = $&modulus_edge1"
echo "code_edge1 = $&code_edge1"
echo "fine_edge1 = $&fine_edge1"
echo "lock_edge1 = $&lock_edge1"
let ptr_fall1 = 2*b4_fall1 + b3_fall1
let modulus_fall1 = b2_fall1
let code_fall1 = 1*b5_fall1 + 2*b6_fall1 + 4*b7_fall1 + 8*b8_fall1 + 16*b9_fall1 + 32*b10_fall1 + 64*b11_fall1 + 128*b12_fall1 + 256*b13_fall1 + 512*b14_fall1
let fine_fall1 = 16*(b21_fall1 + b22_fall1 + b23_fall1 + b24_fall1 + b25_fall1 + b26_fall1 + b27_fall1 + b28_fall1 + b29_fall1 + b30_fall1 + b31_fall1 + b32_fall1 + b33_fall1 + b34_fall1 + b35_fall1 + b36_fall1 + b37_fall1 + b38_fall1 + b39_fall1 + b40_fall1 + b41_fall1 + b42_fall1 + b43_fall1 + b44_fall1 + b45_fall1 + b46_fall1 + b47_fall1 + b48_fall1 + b49_fall1 + b50_fall1 + b51_fall1) + 1*b52_fall1 + 2*b53_fall1 + 4*b54_fall1 + 8*b55_fall1 + b56_fall1 + b57_fall1 + b58_fall1 - 1
let lock_fall1 = b59_fall1
echo "ptr_fall1 = $&ptr_fall1"
echo "modulus_fall1 = $&modulus_fall1"
echo "code_fall1 = $&code_fall1"
echo "fine_fall1 = $&fine_fall1"
echo "lock_fall1 = $&lock_fall1"
let ptr_late = 2*b4_late + b3_late
let modulus_late = b2_late
let code_late = 1*b5_late + 2*b6_late + 4*b7_late + 8*b8_late + 16*b9_late + 32*b10_late + 64*b11_late + 128*b12_late + 256*b13_late + 512*b14_late
let fine_late = 16*(b21_late + b22_late + b23_late + b24_late + b25_late + b26_late + b27_late + b28_late + b29_late + b30_late + b31_late + b32_late + b33_late + b34_late + b35_late + b36_late + b37_late + b38_late + b39_late + b40_late + b41_late + b42_late + b43_late + b44_late + b45_late + b46_late + b47_late + b48_late + b49_late + b50_late + b51_late) + 1*b52_late + 2*b53_late + 4*b54_late + 8*b55_late + b56_late + b57_late + b58_late - 1
let lock_late = b59_late
echo "ptr_late = $&ptr_late"
echo "modulus_late = $&modulus_late"
echo "code_late = $&code_late"
echo "fine_late = $&fine_late"
echo "lock_late = $&lock_late"
.endc

.end
