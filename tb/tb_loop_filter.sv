// Self-checking testbench of loop_filter: reset, preset load, sign, gears, freeze and clamps.
`timescale 1ps / 1fs

module tb_loop_filter;

  localparam logic [24:0] MIDDLE = {9'd256, 16'd0};

  logic        clk_ref = 1'b1;
  logic        rstn = 1'b1;
  logic        early = 1'b0;
  logic        late = 1'b0;
  logic        gear_high = 1'b1;
  logic [23:0] kp_high = 24'd589824;
  logic [23:0] ki_high = 24'd4096;
  logic [23:0] kp_normal = 24'd16384;
  logic [23:0] ki_normal = 24'd256;
  logic        freeze = 1'b0;
  logic [24:0] fine_preset = MIDDLE;
  logic        preset_load = 1'b0;
  logic [24:0] fine_word;
  logic [24:0] fine_word_next;

  int passed = 0;
  int failed = 0;

  loop_filter dut (.*);

  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  // one reference cycle with the given decision, sampled on the falling edge like the design
  task automatic decide(input bit is_early, input bit is_late);
    early = is_early;
    late  = is_late;
    #5000 clk_ref = 1'b0;
    #5000 clk_ref = 1'b1;
  endtask

  // reset, then one edge with preset_load and early asserted, which the load must override
  task automatic reset_to(input logic [24:0] preset);
    fine_preset = preset;
    #100 rstn = 1'b0;
    #100 rstn = 1'b1;
    preset_load = 1'b1;
    decide(1'b1, 1'b0);
    preset_load = 1'b0;
  endtask

  initial begin
    fine_preset = {9'd100, 16'd0};
    #100 rstn = 1'b0;
    #100 rstn = 1'b1;
    check(fine_word == MIDDLE, "reset does not give the middle of the range");
    reset_to({9'd100, 16'd0});
    check(fine_word == {9'd100, 16'd0}, "preset_load does not load the preset");
    reset_to(MIDDLE);
    check(fine_word == MIDDLE, "preset_load does not load the middle preset");

    // early raises the word by kp + ki in the high gear, late lowers it
    decide(1'b1, 1'b0);
    check(fine_word == MIDDLE + 25'(kp_high) + 25'(ki_high),
          $sformatf("early: word %0d, expected %0d", fine_word, MIDDLE + 25'(kp_high) + 25'(ki_high)));
    decide(1'b0, 1'b1);
    check(fine_word == MIDDLE - 25'(kp_high), $sformatf("late after early: word %0d", fine_word));
    decide(1'b0, 1'b0);
    check(fine_word == MIDDLE, "no decision does not return to the integrator");
    decide(1'b1, 1'b1);
    check(fine_word == MIDDLE, "both asserted is not ignored");

    // normal gear
    gear_high = 1'b0;
    reset_to(MIDDLE);
    decide(1'b1, 1'b0);
    check(fine_word == MIDDLE + 25'(kp_normal) + 25'(ki_normal), "normal gear uses the wrong gains");
    repeat (99) decide(1'b1, 1'b0);
    check(fine_word == MIDDLE + 25'(kp_normal) + 25'(100 * ki_normal), "integral path does not accumulate");

    // freeze
    freeze = 1'b1;
    begin
      logic [24:0] held;
      held = fine_word;
      repeat (10) decide(1'b1, 1'b0);
      check(fine_word == held, "freeze does not hold the word");
    end
    freeze = 1'b0;

    // clamps
    gear_high = 1'b1;
    reset_to({9'd510, 16'd0});
    repeat (20) decide(1'b1, 1'b0);
    check(fine_word == 25'h1FF_FFFF, $sformatf("top clamp: word %h", fine_word));
    decide(1'b0, 1'b1);
    check(fine_word < 25'h1FF_FFFF && fine_word > {9'd500, 16'd0}, "word does not leave the top clamp");
    reset_to({9'd2, 16'd0});
    repeat (20) decide(1'b0, 1'b1);
    check(fine_word == 25'd0, $sformatf("bottom clamp: word %h", fine_word));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
