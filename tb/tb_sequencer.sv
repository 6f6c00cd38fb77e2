// Self-checking testbench of sequencer: start-up order and times, relock rules and both calibration failures.
`timescale 1ps / 1fs

module tb_sequencer;

  logic        clk_ref = 1'b1;
  logic        rstn = 1'b1;
  logic        enable = 1'b0;
  logic        channel_load = 1'b0;
  logic        gain_hold = 1'b0;
  logic        lms_request = 1'b1;
  logic        search_done = 1'b0;
  logic        balance_ok = 1'b0;
  logic        loop_lock = 1'b0;
  logic [17:0] dtc_gain = 18'd160000;
  logic [24:0] fine_word = {9'd256, 16'd0};
  logic        bias_en;
  logic        dco_en;
  logic        bypass;
  logic        div_rstn;
  logic        channel_apply;
  logic        start_band;
  logic        start_fine;
  logic        freeze;
  logic        preset_load;
  logic        gain_load;
  logic [1:0]  gear_mode;
  logic        lms_enable;
  logic        lms_calibrating;
  logic        lock;
  logic        cal_fail;
  logic [3:0]  state;

  int passed = 0;
  int failed = 0;
  int cycle = 0;
  int band_starts = 0;
  int fine_starts = 0;
  int gain_loads = 0;

  sequencer dut (.*);

  always #5000 clk_ref = !clk_ref;

  // band and fine search stand-in: done 50 cycles after each start
  int search_timer = 0;

  always @(negedge clk_ref) begin
    cycle++;
    if (start_band)
      band_starts++;
    if (start_fine)
      fine_starts++;
    if (gain_load)
      gain_loads++;
    search_done <= (search_timer == 1);
    if (start_band || start_fine)
      search_timer <= 50;
    else if (search_timer != 0)
      search_timer <= search_timer - 1;
  end

  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
    cycles = 0;
    while (state != wanted && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
  endtask

  task automatic start_up;
    int cycles;
    enable = 1'b1;
    wait_state(4'd6, 2000, cycles);
  endtask

  initial begin
    int cycles;
    int bias_start;
    int bands;
    int loads;

    #1000 rstn = 1'b0;
    #20000 rstn = 1'b1;

    // reset and off
    check(state == 4'd0 && !bias_en && !dco_en && !div_rstn && !lock && !cal_fail && !lms_enable,
          "reset state");
    repeat (10) @(posedge clk_ref);
    check(state == 4'd0 && !bias_en, "starts without enable");

    // start-up order, each step timed in reference cycles
    @(posedge clk_ref) enable = 1'b1;
    wait (bias_en);
    bias_start = cycle;
    check(!dco_en, "bias first");
    wait (dco_en);
    check(cycle - bias_start == 200, $sformatf("bias time %0d cycles", cycle - bias_start));
    check(bypass && bias_en && !div_rstn && freeze, "DCO enabled with the tail filter bypassed");
    wait (!bypass);
    check(cycle - bias_start == 300, $sformatf("bypass opens after %0d cycles", cycle - bias_start));
    check(state == 4'd3 && dco_en, "divider stopped before the band search");
    wait (start_band);
    check(channel_apply && gain_load, "channel and gain loaded with the band search start");
    wait_state(4'd6, 500, cycles);
    @(posedge clk_ref);
    check(band_starts == 1 && fine_starts == 1, "band search then fine search");
    check(div_rstn && !freeze && !preset_load && gear_mode == 2'b11 && !lms_enable,
          "phase acquisition in the high gear, LMS off");

    // the balance must hold for 640 cycles
    repeat (300) @(posedge clk_ref);
    balance_ok = 1'b1;
    repeat (300) @(posedge clk_ref);
    balance_ok = 1'b0;
    @(posedge clk_ref);
    balance_ok = 1'b1;
    wait_state(4'd7, 1000, cycles);
    check(cycles >= 638 && cycles <= 642, $sformatf("phase acquisition left %0d cycles after the balance", cycles));
    check(gear_mode == 2'b10 && lms_enable && lms_calibrating && !lock, "normal gear with the LMS, G calibrating");

    // a lost balance before the first lock after a preset load keeps the normal gear and the LMS
    bands = band_starts;
    balance_ok = 1'b0;
    repeat (600) @(posedge clk_ref);
    check(state == 4'd7 && lms_enable && lms_calibrating && band_starts == bands,
          "lost balance while G calibrates keeps NORMAL");
    balance_ok = 1'b1;

    // that first lock needs the flag at sixteen window ends in a row
    loop_lock = 1'b1;
    repeat (1000) @(posedge clk_ref);
    loop_lock = 1'b0;
    repeat (300) @(posedge clk_ref);
    check(state == 4'd7 && lms_calibrating && band_starts == bands, "a flag that falls while G calibrates");
    loop_lock = 1'b1;
    wait_state(4'd8, 4500, cycles);
    @(negedge clk_ref);
    check(lock && state == 4'd8 && !lms_calibrating && cycles > 15 * 256 && cycles <= 16 * 256 + 2,
          $sformatf("calibration's lock flag after %0d cycles", cycles));

    // later locks come after two windows in the normal gear, then a failing correlation alone
    loop_lock = 1'b0;
    wait_state(4'd7, 10, cycles);
    loop_lock = 1'b1;
    wait_state(4'd8, 600, cycles);
    @(negedge clk_ref);
    check(lock && state == 4'd8 && cycles > 256 && cycles <= 514, $sformatf("relock flag after %0d cycles", cycles));
    bands = band_starts;
    loop_lock = 1'b0;
    repeat (600) @(posedge clk_ref);
    check(state == 4'd7 && !lock && band_starts == bands, "correlation loss waits for lock without relock");
    loop_lock = 1'b1;
    wait_state(4'd8, 600, cycles);

    // loss of balance relocks, keeping G
    loads = gain_loads;
    balance_ok = 1'b0;
    loop_lock = 1'b0;
    wait_state(4'd6, 1000, cycles);
    check(band_starts == bands + 1 && !lock, "relock after loss of balance");
    check(gain_loads == loads, "relock reloaded G");
    balance_ok = 1'b1;
    loop_lock = 1'b1;
    wait_state(4'd8, 1000, cycles);

    // fine word at the end of its range relocks
    fine_word = '1;
    wait_state(4'd3, 300, cycles);
    check(state == 4'd3, "relock with the fine word at its end");
    fine_word = {9'd256, 16'd0};
    wait_state(4'd8, 2000, cycles);

    // a channel write restarts from the band search, with G held when asked
    gain_hold = 1'b1;
    bands = band_starts;
    loads = gain_loads;
    @(negedge clk_ref) channel_load = 1'b1;
    @(negedge clk_ref) channel_load = 1'b0;
    wait (start_band);
    repeat (2) @(posedge clk_ref);
    check(band_starts == bands + 1 && gain_loads == loads && dco_en && !bypass, "channel write restarts, G held");
    wait_state(4'd8, 2000, cycles);
    gain_hold = 1'b0;

    // calibration failure: lock never comes
    loop_lock = 1'b0;
    @(negedge clk_ref) channel_load = 1'b1;
    @(negedge clk_ref) channel_load = 1'b0;
    wait_state(4'd9, 50000, cycles);
    check(state == 4'd9 && cal_fail && !lock && !lms_enable, "no lock within 160 windows ends in FAILED");
    check(cycles > 160 * 256 && cycles < 162 * 256 + 2000, $sformatf("failure after %0d cycles", cycles));

    // a channel write clears the failure; then G runs to a clamp
    loop_lock = 1'b1;
    @(negedge clk_ref) channel_load = 1'b1;
    @(negedge clk_ref) channel_load = 1'b0;
    @(negedge clk_ref);
    check(!cal_fail, "channel write clears cal_fail");
    wait_state(4'd8, 5000, cycles);
    dtc_gain = 18'h3FFFF;
    wait_state(4'd9, 300, cycles);
    check(state == 4'd9 && cal_fail && !lock, "G at its clamp ends in FAILED");
    dtc_gain = 18'd160000;

    // phase acquisition that never balances gives up after four tries
    balance_ok = 1'b0;
    bands = band_starts;
    @(negedge clk_ref) channel_load = 1'b1;
    @(negedge clk_ref) channel_load = 1'b0;
    wait_state(4'd9, 30000, cycles);
    check(state == 4'd9 && cal_fail && band_starts == bands + 4, $sformatf("%0d tries before FAILED",
                                                                          band_starts - bands));

    // a held G leaves calibration, so a lost balance relocks again
    balance_ok = 1'b1;
    loop_lock = 1'b0;
    @(negedge clk_ref) channel_load = 1'b1;
    @(negedge clk_ref) channel_load = 1'b0;
    wait_state(4'd7, 2000, cycles);
    check(lms_calibrating, "a channel write with G loaded calibrates");
    @(negedge clk_ref) gain_hold = 1'b1;
    @(negedge clk_ref);
    check(!lms_calibrating, "gain_hold ends calibration");
    bands = band_starts;
    balance_ok = 1'b0;
    wait_state(4'd6, 600, cycles);
    check(band_starts == bands + 1, "lost balance with G held relocks");
    gain_hold = 1'b0;

    // disable turns everything off
    enable = 1'b0;
    repeat (2) @(posedge clk_ref);
    check(state == 4'd0 && !bias_en && !dco_en && !div_rstn && !cal_fail, "disable turns the loop off");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
