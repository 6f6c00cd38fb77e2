// Self-checking testbench of lock_detect: assertion, hold, loss on imbalance and on the fine word's end.
`timescale 1ps / 1fs

module tb_lock_detect;

  logic        clk_ref = 1'b1;
  logic        rstn = 1'b1;
  logic        early = 1'b0;
  logic        late = 1'b0;
  logic [24:0] fine_word = {9'd256, 16'd0};
  logic        lock;

  int passed = 0;
  int failed = 0;

  lock_detect dut (.*);

  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  // early on the cycles where the pattern bit is set, late otherwise
  task automatic run(input int cycles, input int early_per_16, output int lock_at);
    lock_at = -1;
    for (int n = 0; n < cycles; n++) begin
      early = ((n % 16) < early_per_16);
      late  = !early;
      #5000 clk_ref = 1'b0;
      #5000 clk_ref = 1'b1;
      if (lock && lock_at < 0)
        lock_at = n;
    end
  endtask

  initial begin
    int lock_at;

    #100 rstn = 1'b0;
    #100 rstn = 1'b1;
    check(lock == 1'b0, "lock asserted out of reset");

    // all late: frequency error, never locks
    run(1024, 0, lock_at);
    check(lock_at < 0, "locks with every decision late");

    // balanced: locks within two windows
    run(512, 8, lock_at);
    check(lock_at >= 0 && lock_at < 512, $sformatf("balanced decisions lock at cycle %0d", lock_at));

    // 11 of 16 early (176 of 256) sits between the bands, so lock holds
    run(1024, 11, lock_at);
    check(lock == 1'b1, "lock dropped inside the hysteresis band");

    // 13 of 16 early (208 of 256) is outside the outer band
    run(256, 13, lock_at);
    check(lock == 1'b0, "lock held with 208 early decisions in a window");

    // relock, then the fine word reaches its top end
    run(512, 8, lock_at);
    check(lock == 1'b1, "no relock after balanced decisions");
    fine_word = 25'h1FF_FFFF;
    run(2, 8, lock_at);
    check(lock == 1'b0, "lock held with the fine word at its end");
    fine_word = 25'd0;
    run(512, 8, lock_at);
    check(lock == 1'b0, "lock asserted with the fine word at zero");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
