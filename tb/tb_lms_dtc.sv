// Self-checking testbench of lms_dtc around a behavioural model of the residue at the detector.
`timescale 1ps / 1fs

module tb_lms_dtc;

  // The model's DTC has 0.5 ps codes, so the right gain is 20000 codes a reference period (80000 in G's units).
  localparam real PERIOD_PS   = 10000.0;
  localparam real LSB_PS      = 0.5;
  localparam int  GAIN_RIGHT  = 80000;
  localparam real PEDESTAL    = 53.0;
  localparam real LOOP_STEP   = 0.5;
  localparam real NOISE_PS    = 1.0;

  logic        clk_ref = 1'b1;
  logic        rstn = 1'b1;
  logic        lms_enable = 1'b1;
  logic        calibrating = 1'b0;
  logic        balance_ok = 1'b1;
  logic [3:0]  lms_mu = 4'd3;
  logic        gain_load = 1'b0;
  logic [17:0] gain_preset = '0;
  logic        early = 1'b0;
  logic        late = 1'b0;
  logic [13:0] edge_residue = '0;
  logic [1:0]  edge_phase = '0;
  logic [19:0] channel_frac = '0;
  logic [17:0] dtc_gain;
  logic [7:0]  dtc_offset1;
  logic [7:0]  dtc_offset2;
  logic [7:0]  dtc_offset3;

  int passed = 0;
  int failed = 0;
  int seed = 11;

  // each phase's own edge error in ps, which the offsets must cancel against phase 0
  real phase_error [4] = '{0.0, 2.0, -1.5, 3.0};

  // model state
  longint accumulator;
  int     phase;
  real    loop_phase;
  int     common_mode_errors;

  lms_dtc dut (.*);

  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  function automatic int offset_of(input int k);
    case (k)
      1:       return int'($signed(dtc_offset1));
      2:       return int'($signed(dtc_offset2));
      3:       return int'($signed(dtc_offset3));
      default: return 0;
    endcase
  endfunction

  function automatic longint offset_sum();
    longint total = 0;
    for (int k = 0; k < 4; k++)
      total += longint'(dut.offset_acc[k]);
    return total;
  endfunction

  task automatic restart(input int gain);
    gain_preset = 18'(gain);
    edge_residue = '0;
    edge_phase = '0;
    #100 rstn = 1'b0;
    #100 rstn = 1'b1;
    gain_load = 1'b1;
    #4800 clk_ref = 1'b0;
    #5000 clk_ref = 1'b1;
    gain_load = 1'b0;
    accumulator = 0;
    phase = 0;
    loop_phase = 0.0;
  endtask

  // One reference cycle of the model. The edge of phase k comes early by r half periods less the DTC's delay
  // for its code, late by its own phase error, and moves with the bang-bang loop's phase and some noise.
  task automatic cycle(input int channel_int, input int channel_frac);
    real    ratio;
    real    residue;
    real    code;
    real    error_ps;
    longint total;
    int     carry;

    ratio = real'(channel_int) + real'(channel_frac) / 1048576.0;
    total = accumulator + channel_frac;
    carry = int'(total >> 20);
    accumulator = total & 64'hF_FFFF;
    phase = (phase + channel_int + carry) % 4;
    residue = real'(accumulator) / 1048576.0;

    code = PEDESTAL + (real'(dtc_gain) / 4.0) * residue / ratio + real'(offset_of(phase));
    code = (code > 1023.0) ? 1023.0 : (code < 0.0) ? 0.0 : real'($rtoi(code + 0.5));
    error_ps = (code - PEDESTAL) * LSB_PS - residue * PERIOD_PS / ratio + phase_error[phase] + loop_phase
               + NOISE_PS * (2.0 * real'($urandom(seed) % 10000) / 10000.0 - 1.0);
    seed = seed + 1;

    edge_residue = 14'(accumulator >> 6);
    edge_phase   = 2'(phase);
    tb_lms_dtc.channel_frac = 20'(channel_frac);
    early        = (error_ps < 0.0);
    late         = !early;
    loop_phase   = loop_phase + (early ? LOOP_STEP : -LOOP_STEP);

    #5000 clk_ref = 1'b0;
    #5000 clk_ref = 1'b1;
    if (offset_sum() != 0)
      common_mode_errors++;
  endtask

  // Runs the model and checks the gain and offsets, averaged over the last 2000 cycles, against the right values.
  task automatic adapt(input int gain_start, input int channel_int, input int channel_frac, input int cycles,
                       input real offset_tolerance);
    real gain_mean;
    real offset_mean [4];
    int  within_3pct_at;
    real gain_error_pct;

    common_mode_errors = 0;
    within_3pct_at = -1;
    gain_mean = 0.0;
    for (int k = 0; k < 4; k++)
      offset_mean[k] = 0.0;

    for (int n = 0; n < cycles; n++) begin
      cycle(channel_int, channel_frac);
      gain_error_pct = 100.0 * (real'(dtc_gain) - GAIN_RIGHT) / GAIN_RIGHT;
      if (gain_error_pct < -3.0 || gain_error_pct > 3.0)
        within_3pct_at = -1;
      else if (within_3pct_at < 0)
        within_3pct_at = n;
      if (n >= cycles - 2000) begin
        gain_mean += real'(dtc_gain) / 2000.0;
        for (int k = 1; k < 4; k++)
          offset_mean[k] += real'(offset_of(k)) / 2000.0;
      end
    end

    gain_error_pct = 100.0 * (gain_mean - GAIN_RIGHT) / GAIN_RIGHT;
    $display("G from %0d on 2N = %0d + %0d/2^20: within 3 %% from cycle %0d, error %.3f %% after %0d, offsets %.2f %.2f %.2f",
             gain_start, channel_int, channel_frac, within_3pct_at, gain_error_pct,
             cycles, offset_mean[1], offset_mean[2], offset_mean[3]);
    check(within_3pct_at >= 0 && within_3pct_at < cycles,
          $sformatf("G from %0d never settles within 3 %%", gain_start));
    check(gain_error_pct > -1.0 && gain_error_pct < 1.0,
          $sformatf("G from %0d ends %.3f %% off", gain_start, gain_error_pct));
    for (int k = 1; k < 4; k++) begin
      real expected;
      expected = -(phase_error[k] - phase_error[0]) / LSB_PS;
      check(offset_mean[k] - expected < offset_tolerance && expected - offset_mean[k] < offset_tolerance,
            $sformatf("offset %0d at %.2f codes, expected %.2f", k, offset_mean[k], expected));
    end
    check(common_mode_errors == 0, $sformatf("offset sum not zero on %0d cycles", common_mode_errors));
  endtask

  task automatic converge(input int gain_start, input int channel_int, input int channel_frac, input int cycles);
    restart(gain_start);
    adapt(gain_start, channel_int, channel_frac, cycles, 1.0);
  endtask

  initial begin
    // convergence from a third and from three times the right gain, within 40000 cycles
    converge(GAIN_RIGHT / 3, 58, 734003, 40000);
    converge(3 * GAIN_RIGHT, 58, 734003, 40000);
    converge(GAIN_RIGHT / 3, 59, 349525, 40000);

    // 2N = 58.6667 pairs each phase with one residue: the offsets learnt above hold exactly and G alone adapts
    begin
      logic [23:0] learnt;
      learnt = {dtc_offset1, dtc_offset2, dtc_offset3};
      gain_preset = 18'(GAIN_RIGHT * 9 / 10);
      early = 1'b0;
      late = 1'b0;
      gain_load = 1'b1;
      #4800 clk_ref = 1'b0;
      #5000 clk_ref = 1'b1;
      gain_load = 1'b0;
      adapt(GAIN_RIGHT * 9 / 10, 58, 699051, 20000, 1.5);
      check(!dut.offsets_free, "offsets free on 2N = 58.6667");
      check(learnt == {dtc_offset1, dtc_offset2, dtc_offset3}, "offsets moved on 2N = 58.6667");
    end

    // Near integers the pointer rests on one phase for 128 edges (2N = 60 - 2^-7) or alternates between two for
    // 4096 (2N = 58 + 2^-12). The offsets must settle there too, within 2.5 codes. On 58 + 2^-12 the loop's
    // period-2 limit cycle lines up with the alternating pair, so the sign update takes part of the 0.5 ps loop
    // step into the pair's offset, and the offsets between pairs are only seen at the switches every 4096 edges.
    // The offsets take a quarter of the step they first took, which overshot every handover near 60, so from zero
    // they learn the pairs on 58 + 2^-12 in about four times the 40000 cycles that the larger step needed: after
    // 80000 cycles they stand 2.3 codes off, after 160000 within 0.7.
    restart(GAIN_RIGHT);
    adapt(GAIN_RIGHT, 59, 1040384, 40000, 2.5);
    restart(GAIN_RIGHT);
    adapt(GAIN_RIGHT, 58, 256, 160000, 2.5);

    // integer channel 2N = 58: G holds exactly, phases 0 and 2 alone are in use, so 1 and 3 hold
    begin
      logic [25:0] held1;
      logic [25:0] held3;
      restart(GAIN_RIGHT / 2);
      common_mode_errors = 0;
      repeat (600) cycle(58, 0);
      held1 = dut.offset_acc[1];
      held3 = dut.offset_acc[3];
      repeat (4700) cycle(58, 0);
      check(dtc_gain == 18'(GAIN_RIGHT / 2), $sformatf("G moved on an integer channel, now %0d", dtc_gain));
      check(dut.phase_share[1] == 0 && dut.phase_share[3] == 0 && dut.phase_share[0] != 0 && dut.phase_share[2] != 0,
            $sformatf("phase shares %0d %0d %0d %0d on 2N = 58", dut.phase_share[0], dut.phase_share[1],
                      dut.phase_share[2], dut.phase_share[3]));
      check(dut.offset_acc[1] == held1 && dut.offset_acc[3] == held3, "unused phases' offsets moved on 2N = 58");
      check(dut.offset_acc[0] != 26'd0, "phases 0 and 2 did not adapt on 2N = 58");
      check(common_mode_errors == 0, "offset sum not zero on 2N = 58");
    end

    // 2N = 60: one phase in use, nothing moves
    begin
      restart(GAIN_RIGHT / 2);
      repeat (5300) cycle(60, 0);
      check(dtc_gain == 18'(GAIN_RIGHT / 2) && offset_sum() == 0 && dut.offset_acc[0] == 26'd0
            && dut.offset_acc[1] == 26'd0, "G or an offset moved on 2N = 60");
    end

    // no adaptation while the balance fails or the LMS is disabled
    restart(GAIN_RIGHT / 3);
    balance_ok = 1'b0;
    repeat (2000) cycle(58, 734003);
    check(dtc_gain == 18'(GAIN_RIGHT / 3) && dut.offset_acc[1] == 26'd0, "LMS ran without the balance");
    balance_ok = 1'b1;
    lms_enable = 1'b0;
    repeat (2000) cycle(58, 734003);
    check(dtc_gain == 18'(GAIN_RIGHT / 3) && dut.offset_acc[1] == 26'd0, "LMS ran while disabled");
    lms_enable = 1'b1;

    // while G calibrates from its preset, G adapts without the balance and the offsets still hold
    restart(GAIN_RIGHT / 3);
    balance_ok = 1'b0;
    calibrating = 1'b1;
    repeat (2000) cycle(58, 734003);
    check(dtc_gain > 18'(GAIN_RIGHT / 3) && dut.offset_acc[1] == 26'd0, "calibration without the balance");
    calibrating = 1'b0;
    balance_ok = 1'b1;

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
