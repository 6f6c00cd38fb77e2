// Self-checking testbench of pll_top: no unknown output from reset on, constants in reset, synchronous presets,
// lock and the gear change.
`timescale 1ps / 1fs

module tb_pll_top;

  logic        clk_ref = 1'b0;
  logic        fb = 1'b0;
  logic        early = 1'b0;
  logic        late = 1'b0;
  logic        rstn = 1'b1;
  logic [5:0]  channel_int = 6'd58;
  logic [19:0] channel_frac = 20'd734003;
  logic [17:0] channel_recip = 18'd142905;
  logic [9:0]  dtc_pedestal = 10'd53;
  logic [5:0]  coarse_code = 6'd37;
  logic [23:0] kp_high = 24'd589824;
  logic [23:0] ki_high = 24'd4096;
  logic [23:0] kp_normal = 24'd16384;
  logic [23:0] ki_normal = 24'd256;
  logic [24:0] fine_preset = {9'd200, 16'd0};
  logic        preset_load = 1'b0;
  logic [19:0] acc_preset = 20'd0;
  logic [1:0]  ptr_preset = 2'd0;
  logic        fb_preset_load = 1'b0;
  logic [17:0] gain_preset = 18'd160000;
  logic        gain_load = 1'b0;
  logic        freeze = 1'b0;
  logic [1:0]  gear_mode = 2'b00;
  logic        lms_enable = 1'b0;
  logic        lms_calibrating = 1'b0;
  logic [3:0]  lms_mu = 4'd4;
  logic        dco_en;
  logic        div_rstn;
  logic        modulus;
  logic [1:0]  ptr;
  logic [9:0]  dtc_code;
  logic [5:0]  coarse;
  logic [30:0] fine_therm;
  logic [3:0]  fine_bin;
  logic [2:0]  fine_dither;
  logic        lock;
  logic        balance_ok;
  logic        corr_ok;
  logic [17:0] dtc_gain;
  logic [7:0]  dtc_offset1;
  logic [7:0]  dtc_offset2;
  logic [7:0]  dtc_offset3;
  logic [24:0] fine_word;

  int passed = 0;
  int failed = 0;
  int unknown_cycles = 0;
  int lock_at = -1;

  logic [146:0] outputs;
  logic [146:0] ever_unknown = '0;
  bit          checking = 1'b0;

  pll_top dut (.*);

  assign outputs = {fine_word, dtc_offset3, dtc_offset2, dtc_offset1, dtc_gain, corr_ok, balance_ok,
                    lock, fine_dither, fine_bin, fine_therm, coarse, dtc_code, ptr, modulus, div_rstn, dco_en};

  // every output bit that is unknown at any moment once reset has been asserted
  always @(outputs or checking)
    if (checking)
      for (int index = 0; index < $bits(outputs); index++)
        if (outputs[index] === 1'bx || outputs[index] === 1'bz)
          ever_unknown[index] = 1'b1;

  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  function automatic bit outputs_known();
    return (^outputs) !== 1'bx;
  endfunction

  // reference at 100 MHz, fb 2 ns after it with a 5 ns high time, decisions alternating
  always #5000 clk_ref = !clk_ref;

  initial begin
    #1000 rstn = 1'b0;
    #1 checking = 1'b1;
    #999;
    check(outputs_known(), "unknown output in reset");
    check(dco_en == 1'b0 && div_rstn == 1'b0 && lock == 1'b0 && balance_ok == 1'b0 && corr_ok == 1'b0,
          "enables or lock flags not low in reset");
    check(ptr == 2'd0 && modulus == 1'b0 && dtc_code == 10'd0 && dtc_gain == 18'd0 && dtc_offset1 == 8'd0,
          "divider state or gain not at its constant in reset");
    check(coarse == 6'd37 && fine_therm == 31'h0000_FFFF && fine_bin == 4'd0 && fine_dither == 3'b001
          && fine_word == {9'd256, 16'd0}, "bank words not at the middle of the range in reset");

    // presets: G and the loop filter on two reference falls, then the divider state on one fb edge
    #3500 rstn = 1'b1;
    preset_load = 1'b1;
    gain_load = 1'b1;
    fb_preset_load = 1'b1;
    repeat (2) @(negedge clk_ref);
    #1000 fb = 1'b1;
    #1000 fb = 1'b0;
    @(posedge clk_ref);
    preset_load = 1'b0;
    gain_load = 1'b0;
    fb_preset_load = 1'b0;
    check(ptr == 2'd2 && modulus == 1'b0 && dtc_code == 10'd530, $sformatf("preset count: ptr %0d modulus %0d code %0d",
                                                                          ptr, modulus, dtc_code));
    check(fine_therm == 31'h0FFF && fine_bin == 4'd8 && fine_dither == 3'b001 && fine_word == fine_preset,
          "bank words do not follow the presets");
    check(dtc_gain == gain_preset, $sformatf("gain %0d after gain_load", dtc_gain));

    for (int n = 0; n < 1200; n++) begin
      @(posedge clk_ref);
      early = n[0];
      late  = !n[0];
      #2000 fb = 1'b1;
      #5000 fb = 1'b0;
      if (!outputs_known())
        unknown_cycles++;
      if (lock && lock_at < 0)
        lock_at = n;
    end

    check(unknown_cycles == 0, $sformatf("unknown outputs on %0d cycles", unknown_cycles));
    check(lock_at > 0 && lock_at <= 512, $sformatf("lock at cycle %0d", lock_at));
    check(balance_ok && corr_ok, "lock without both of its tests met");
    check(dtc_gain == gain_preset, "gain moved with the LMS disabled");
    check(dut.gear_high == 1'b0, "gear not normal after lock");

    gear_mode = 2'b11;
    #1;
    check(dut.gear_high == 1'b1, "fixed high gear not taken");

    // fb slides a whole reference period against clk_ref, high for 5 ns as from phase_select
    begin
      realtime fb_rise;
      logic [13:0] residue_at_rise;
      int mismatches;
      int compared;
      mismatches = 0;
      compared = 0;
      fork
        begin
          @(posedge clk_ref);
          for (int n = 0; n < 1000; n++) begin
            #(10010 - 5000) fb = 1'b1;
            fb_rise = $realtime;
            #1 residue_at_rise = dut.edge_residue;
            #4999 fb = 1'b0;
          end
        end
        begin
          repeat (1000) begin
            @(negedge clk_ref);
            if ($realtime - fb_rise > 200 && $realtime - fb_rise < 9800) begin
              compared++;
              if (dut.u_lms_dtc.edge_residue !== residue_at_rise)
                mismatches++;
            end
          end
        end
      join
      check(compared > 900 && mismatches == 0,
            $sformatf("LMS read a residue other than its edge's on %0d of %0d cycles", mismatches, compared));
    end

    $display("reset_unknowns = %0d", $countones(ever_unknown));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
