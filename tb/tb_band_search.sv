// Self-checking testbench of band_search against an LC tuning curve and a window counter with random phase.
`timescale 1ps / 1fs

module tb_band_search;

  localparam real INDUCTANCE   = 1.0e-9;
  localparam real CAP_FIXED    = 2.2810e-12;
  localparam real CAP_COARSE   = 22.6e-15;
  localparam real CAP_FINE     = 0.176e-15;
  localparam real PI           = 3.14159265358979;
  localparam int  CHANNELS     = 60;

  logic        clk_ref = 1'b1;
  logic        rstn = 1'b1;
  logic        start_band = 1'b0;
  logic        start_fine = 1'b0;
  logic [5:0]  channel_int = 6'd58;
  logic [19:0] channel_frac = 20'd0;
  logic [10:0] window_count = 11'd0;
  logic        window_en;
  logic [5:0]  coarse;
  logic [8:0]  fine;
  logic        busy;
  logic        done;

  int passed = 0;
  int failed = 0;
  int window_cycles = 0;
  int odd_windows = 0;
  int windows = 0;
  int  seed = 7;
  real start_phase;
  real worst_band_error = 0.0;
  real worst_fine_error = 0.0;
  int  fine_low = 511;
  int  fine_high = 0;

  band_search dut (.*);

  always #5000 clk_ref = !clk_ref;

  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  function automatic real dco_hz(input int code, input int word);
    return 1.0 / (2.0 * PI * $sqrt(INDUCTANCE * (CAP_FIXED + code * CAP_COARSE + word * CAP_FINE)));
  endfunction

  // Phase 0 runs at half the DCO. The count is the number of its rising edges inside the window, from a
  // start phase drawn at random for each window.
  always @(negedge clk_ref) begin
    if (window_en) begin
      window_cycles++;
    end else if (window_cycles != 0) begin
      real edges;
      if (window_cycles != 64 && window_cycles != 128)
        odd_windows++;
      edges = start_phase + dco_hz(coarse, fine) / 2.0 * window_cycles * 10.0e-9;
      window_count = 11'(int'($floor(edges)));
      window_cycles = 0;
      windows++;
    end
  end

  always @(posedge window_en) begin
    start_phase = ($random(seed) & 32'h7FFF_FFFF) / 2147483648.0;
    window_count = 11'h7FF;
  end

  task automatic search(input int integer_part, input int fraction);
    real target;
    real chosen;
    real best;
    channel_int  = 6'(integer_part);
    channel_frac = 20'(fraction);
    target = (integer_part + fraction / 1048576.0) * 50.0e6;

    @(negedge clk_ref) start_band = 1'b1;
    @(negedge clk_ref) start_band = 1'b0;
    wait (done);

    // nearest band at mid fine word, within one count of rounding
    chosen = $abs(dco_hz(coarse, 256) - target);
    best = chosen;
    for (int code = 0; code < 64; code++)
      if ($abs(dco_hz(code, 256) - target) < best)
        best = $abs(dco_hz(code, 256) - target);
    if (chosen - best > worst_band_error)
      worst_band_error = chosen - best;
    check(chosen - best <= 3.2e6, $sformatf("2N = %0d + %0d: band %0d is %.2f MHz worse than the nearest",
                                            integer_part, fraction, coarse, (chosen - best) / 1e6));

    @(negedge clk_ref) start_fine = 1'b1;
    @(negedge clk_ref) start_fine = 1'b0;
    wait (done);
    if ($abs(dco_hz(coarse, fine) - target) > worst_fine_error)
      worst_fine_error = $abs(dco_hz(coarse, fine) - target);
    if (fine < fine_low)
      fine_low = fine;
    if (fine > fine_high)
      fine_high = fine;
    check($abs(dco_hz(coarse, fine) - target) <= 2.0e6,
          $sformatf("2N = %0d + %0d: fine word %0d leaves %.2f MHz", integer_part, fraction, fine,
                    (dco_hz(coarse, fine) - target) / 1e6));
    check(fine >= 51 && fine <= 460, $sformatf("fine word %0d outside the middle 80 %%", fine));
  endtask

  initial begin
    int first_windows;
    int first_time;
    int time_band;

    #1000 rstn = 1'b0;
    #20000 rstn = 1'b1;
    check(!busy && !window_en && coarse == 6'd32 && fine == 9'd256, "reset state");

    // window count and timing of one whole search
    first_windows = windows;
    first_time = int'($time / 1000);
    search(58, 734003);
    time_band = int'($time / 1000) - first_time;
    check(windows - first_windows == 8 + 6, $sformatf("%0d windows in one search", windows - first_windows));
    $display("one search: %0d windows, %0d ns", windows - first_windows, time_band);

    // channels over the whole range, the ends included
    search(57, 0);
    search(60, 0);
    for (int n = 0; n < CHANNELS; n++) begin
      int word;
      word = 57 * 1048576 + int'(longint'(n) * 3 * 1048576 / (CHANNELS - 1));
      search(word / 1048576, word % 1048576);
    end

    check(odd_windows == 0, $sformatf("%0d windows neither 64 nor 128 cycles long", odd_windows));
    $display("worst band rounding %.2f MHz, worst fine error %.2f MHz, fine words %0d to %0d",
             worst_band_error / 1e6, worst_fine_error / 1e6, fine_low, fine_high);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
