# plumb-edge logic on sky130hd: clocks, ports and crossings
current_design pll_digital

# Reference, 100 MHz. Every register of the reference domain is clocked on its falling edge (always_ff on
# negedge clk_ref), so the inverted reference is this clock's falling edge and needs no clock of its own.
set ref_period 10.0
create_clock -name clk_ref -period $ref_period -waveform {0 5} [get_ports clk_ref]

# APB clock, as the register-level bench runs it
set pclk_period 7.5
create_clock -name pclk -period $pclk_period [get_ports pclk]

# Feedback clock at its shortest count. 2N = 57.0 counts 57 half periods, and the DCO can run as fast as the top
# edge of its tuning range, 3.47 GHz at ff (half period 144.1 ps), so 57 x 0.1441 = 8.21 ns, taken as 8.2 ns.
# The selector holds fb high until the middle of the next count.
set fb_period 8.2
set dco_half_period [expr {$fb_period / 57}]
create_clock -name fb -period $fb_period -waveform [list 0 [expr {$fb_period / 2}]] [get_ports fb]

# The same pin in lock, where fb rises with the reference and stays high for 5 ns. This view is related to the
# reference and times every word between the two domains, which then crosses half a period from the inverted
# reference. Out of lock no word crosses that matters (the LMS takes no fb data and the presets load while the
# divider is held), so the shortest count is timed within the fb domain and against nothing else. The tree
# builder stops on a second clock on one pin (CTS-0114), so the in-lock view is created once the tree is built,
# when flow/post_cts.tcl reads this file again.
set in_lock_view [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$in_lock_view} {
  create_clock -name fb_lock -period $ref_period -waveform {0 5} -add [get_ports fb]
  set_clock_groups -physically_exclusive -group fb -group fb_lock
}
set_clock_groups -asynchronous -group fb -group clk_ref

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# In lock fb reaches the logic ahead of the reference by the DTC's delay (up to about 0.25 ns) and the loop's
# phase error, and the reference's duty cycle moves its falling edge, so the crossings lose 1 ns of their half
# period either way.
if {$in_lock_view} {
  foreach {from to} {fb_lock clk_ref clk_ref fb_lock} {
    set_clock_uncertainty -setup 1.0 -from [get_clocks $from] -to [get_clocks $to]
    set_clock_uncertainty -hold 0.05 -from [get_clocks $from] -to [get_clocks $to]
  }
}

# Derate, 5 % early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# APB, launched by the host on the rising edge of pclk. presetn is released by the host in step with pclk.
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock pclk -max 2.0 $apb_inputs
set_input_delay -clock pclk -min 0.1 $apb_inputs
set_output_delay -clock pclk -max 2.0 [get_ports {prdata[*] pready}]
set_output_delay -clock pclk -min 0.0 [get_ports {prdata[*] pready}]

# The detector decides on the rising edge of clk_ref and its latch holds the decision for the whole cycle. We
# allow 2 ns for the decision to reach the pins, which includes slow resolution near balance, against the 5 ns
# until the inverted reference samples it.
set_input_delay -clock clk_ref -max 2.0 [get_ports {early late}]
set_input_delay -clock clk_ref -min 0.1 [get_ports {early late}]

# The window counter's count is valid about 5 ns after window_en falls, which happens on an inverted-reference
# edge, and band search reads it three cycles after that edge. The count only moves while the window is open.
set_input_delay -clock clk_ref -clock_fall -max 8.0 [get_ports {window_count[*]}]
set_input_delay -clock clk_ref -clock_fall -min 0.0 [get_ports {window_count[*]}]
set_multicycle_path -setup 3 -from [get_ports {window_count[*]}]
set_multicycle_path -hold 2 -from [get_ports {window_count[*]}]

# rstn is asynchronous and enters only the reference domain's reset synchroniser, so it keeps a bound and no
# hold check.
set_input_delay -clock clk_ref 0.0 [get_ports rstn]
set_max_delay -ignore_clock_latency -from [get_ports rstn] 5.0
set_false_path -hold -from [get_ports rstn]

# Bank codes, enables, window and lock leave on the inverted reference, half a period from the reference's rising
# edge, where the detector decides and the DTC's edge is in flight. They must settle 1 ns before that edge, so
# no code line switches near it.
set ref_outputs [get_ports {coarse[*] fine_therm[*] fine_bin[*] fine_dither[*] bias_en dco_en bypass div_rstn \
                            window_en lock}]
set_output_delay -clock clk_ref -max 1.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs

# The counter reads modulus on the edge that leaves state a7, by fb + (16 - k) h - 0.15 ns with k = 3 at worst,
# and the selector reads the pointer by fb + (M - 3) h - 0.15 ns for the next edge.
set modulus_budget [expr {13 * $dco_half_period - 0.15}]
set ptr_budget [expr {$fb_period - 3 * $dco_half_period - 0.15}]
set_output_delay -clock fb -max [expr {$fb_period - $modulus_budget}] [get_ports modulus]
set_output_delay -clock fb -max [expr {$fb_period - $ptr_budget}] [get_ports {ptr[*]}]
set_output_delay -clock fb -min 0.0 [get_ports {modulus ptr[*]}]

# The DTC code leaves on the falling edge of fb and must be stable 0.8 ns after that edge, before the DTC's
# precharge pulse ends (1.3 ns after the edge at the fast corner).
set_output_delay -clock fb -clock_fall -max [expr {$fb_period - 0.8}] [get_ports {dtc_code[*]}]
set_output_delay -clock fb -clock_fall -min 0.0 [get_ports {dtc_code[*]}]

# The channel words reach the fb domain only while the divider is held in reset, and the gain and offsets reach
# the DTC code directly only on the preset edge, the first after the divider restarts. Band search runs in
# between, at least five windows of 64 reference cycles, so these paths keep a bound of ten reference periods.
if {$in_lock_view} {
  set_max_delay [expr {10 * $ref_period}] -from [get_cells {active_int* active_frac* active_pedestal*}] \
    -to [get_clocks fb_lock]
  set_max_delay [expr {10 * $ref_period}] -from [get_cells {u_pll_top.gain_half* u_pll_top.u_lms_dtc.offset_acc*}] \
    -to [get_cells {u_pll_top.u_frac_accumulator.code_next*}]
}

# The reference domain's reset is released while the sequencer still holds the divider in reset, so no fb edge
# comes for at least the bias and DCO start (300 reference cycles), and its removal into the fb domain keeps the
# same bound.
if {$in_lock_view} {
  set_max_delay [expr {10 * $ref_period}] -from [get_cells {reset_sync*}] -to [get_clocks fb_lock]
}

# Control words cross from pclk to the reference domain as a whole image under a toggle handshake, and the
# status word comes back the same way. The image holds for at least two cycles of the receiving clock before it
# is loaded, so these paths keep a bound of one pclk period and no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks clk_ref] $pclk_period
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks pclk] $pclk_period
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks pclk]
