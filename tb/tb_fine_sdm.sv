// Self-checking testbench of fine_sdm: mean of the bank word, decode, preset load and freeze.
`timescale 1ps / 1fs

module tb_fine_sdm;

  localparam int CYCLES = 8192;

  logic        clk_ref = 1'b0;
  logic        rstn = 1'b1;
  logic        freeze = 1'b0;
  logic [24:0] fine_word = '0;
  logic [8:0]  fine_preset_int = 9'd300;
  logic        preset_load = 1'b0;
  logic [30:0] fine_therm;
  logic [3:0]  fine_bin;
  logic [2:0]  fine_dither;

  int passed = 0;
  int failed = 0;

  fine_sdm dut (.*);

  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  // bank word in LSB, less the fixed offset of one dither unit
  function automatic int bank_word();
    return 16 * $countones(fine_therm) + int'(fine_bin) + $countones(fine_dither) - 1;
  endfunction

  task automatic cycle();
    #5000 clk_ref = 1'b1;
    #5000 clk_ref = 1'b0;
  endtask

  task automatic run_mean(input int integer_part, input int fraction);
    longint total;
    real    mean;
    real    target;
    bit     shape_ok;
    fine_word = {9'(integer_part), 16'(fraction)};
    shape_ok = 1'b1;
    total = 0;
    cycle();
    for (int n = 0; n < CYCLES; n++) begin
      cycle();
      #1;
      total += bank_word() - integer_part;
      if (fine_therm != (31'h7FFF_FFFF >> (31 - integer_part / 16)) || fine_bin != 4'(integer_part % 16))
        shape_ok = 1'b0;
      if (fine_dither != 3'b000 && fine_dither != 3'b001 && fine_dither != 3'b011 && fine_dither != 3'b111)
        shape_ok = 1'b0;
    end
    mean   = real'(total) / CYCLES;
    target = real'(fraction) / 65536.0;
    check(mean - target < 3.0 / CYCLES && target - mean < 3.0 / CYCLES,
          $sformatf("W=%0d frac=%0d: mean %f, expected %f", integer_part, fraction, mean, target));
    check(shape_ok, $sformatf("W=%0d: thermometer, binary or dither code malformed", integer_part));
    $display("W = %0d, fraction %f: mean %f", integer_part, target, mean);
  endtask

  initial begin
    #1000 rstn = 1'b0;
    #1000;
    check(bank_word() == 256 && fine_dither == 3'b001, "reset does not give the middle of the bank");
    #1000 rstn = 1'b1;
    preset_load = 1'b1;
    cycle();
    #1 preset_load = 1'b0;
    check(bank_word() == 300 && fine_dither == 3'b001, "preset_load does not load the preset word");

    run_mean(300, 19661);
    run_mean(17, 256);
    run_mean(0, 65535);
    run_mean(496, 32768);
    run_mean(511, 50000);

    begin
      logic [30:0] therm_held;
      logic [3:0]  bin_held;
      logic [2:0]  dither_held;
      bit          held;
      therm_held  = fine_therm;
      bin_held    = fine_bin;
      dither_held = fine_dither;
      freeze      = 1'b1;
      fine_word   = {9'd40, 16'd12345};
      held        = 1'b1;
      repeat (20) begin
        cycle();
        if (fine_therm != therm_held || fine_bin != bin_held || fine_dither != dither_held)
          held = 1'b0;
      end
      check(held, "freeze does not hold the outputs");
      freeze = 1'b0;
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
