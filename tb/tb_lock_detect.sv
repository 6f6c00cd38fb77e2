// Self-checking testbench of lock_detect: balance, correlation, their bands, the fine word's end and preset_load.
`timescale 1ps / 1fs

module tb_lock_detect;

  logic        clk_ref = 1'b1;
  logic        rstn = 1'b1;
  logic        preset_load = 1'b0;
  logic        early = 1'b0;
  logic        late = 1'b0;
  logic [13:0] edge_residue = '0;
  logic        frac_zero = 1'b0;
  logic [24:0] fine_word = {9'd256, 16'd0};
  logic        lock;
  logic        balance_ok;
  logic        corr_ok;

  int passed = 0;
  int failed = 0;
  int seed = 7;
  bit integer_channel = 1'b0;

  lock_detect dut (.*);

  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  // Residues are drawn at random. With correlated set, the decision is early exactly when r is above 1/2,
  // which is balanced but fully correlated; otherwise early on the cycles where n mod 16 < early_per_16.
  task automatic run(input int cycles, input int early_per_16, input bit correlated, output int lock_at);
    lock_at = -1;
    for (int n = 0; n < cycles; n++) begin
      edge_residue = integer_channel ? 14'd0 : 14'($urandom(seed));
      seed = seed + 1;
      early = correlated ? edge_residue[13] : ((n % 16) < early_per_16);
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
    #100;
    check(lock == 1'b0 && balance_ok == 1'b0 && corr_ok == 1'b0, "flags asserted in reset");
    rstn = 1'b1;

    // all late: frequency error, never locks
    run(1024, 0, 1'b0, lock_at);
    check(lock_at < 0 && !balance_ok, "locks or balances with every decision late");

    // balanced and uncorrelated: locks within two windows
    run(512, 8, 1'b0, lock_at);
    check(lock_at >= 0 && lock_at < 512 && balance_ok && corr_ok,
          $sformatf("balanced decisions lock at cycle %0d", lock_at));

    // balanced but following the residue once locked: corr_ok clears, lock and balance hold
    run(512, 8, 1'b1, lock_at);
    check(lock == 1'b1 && !corr_ok, "lock cleared, or corr_ok held, with the sign following r - 1/2");
    check(balance_ok, "balance lost on a correlation failure, which would ask for a relock");
    run(512, 8, 1'b0, lock_at);
    check(lock == 1'b1 && corr_ok, "corr_ok not back after the correlation falls again");

    // the same from a start without lock, as with the DTC gain at zero: lock never sets
    preset_load = 1'b1;
    run(1, 8, 1'b0, lock_at);
    preset_load = 1'b0;
    run(1024, 8, 1'b1, lock_at);
    check(lock_at < 0 && !corr_ok && balance_ok, "lock set with the sign following r - 1/2");
    run(512, 8, 1'b0, lock_at);
    check(lock == 1'b1 && corr_ok, "no lock after the correlation falls");

    // 11 of 16 early (176 of 256) sits between the balance bands, so lock holds
    run(1024, 11, 1'b0, lock_at);
    check(lock == 1'b1 && balance_ok, "lock dropped inside the balance hysteresis band");

    // 13 of 16 early (208 of 256) is outside the outer band
    run(256, 13, 1'b0, lock_at);
    check(lock == 1'b0 && !balance_ok, "lock or balance held with 208 early decisions in a window");

    // integer channel, r always 0: the sign times -1/2 would fail at 160 early, but the test counts as met
    integer_channel = 1'b1;
    frac_zero = 1'b1;
    run(512, 10, 1'b0, lock_at);
    check(lock == 1'b1 && corr_ok, "no lock on an integer channel with 160 early decisions");
    frac_zero = 1'b0;
    run(256, 11, 1'b0, lock_at);
    check(lock == 1'b1 && !corr_ok, "correlation met with r held at 0 and 176 early decisions, or lock cleared");
    integer_channel = 1'b0;

    // fine word at its top end clears lock at once, and it stays clear at zero
    run(512, 8, 1'b0, lock_at);
    check(lock == 1'b1, "no relock after balanced decisions");
    fine_word = 25'h1FF_FFFF;
    run(2, 8, 1'b0, lock_at);
    check(lock == 1'b0, "lock held with the fine word at its end");
    fine_word = 25'd0;
    run(512, 8, 1'b0, lock_at);
    check(lock == 1'b0, "lock asserted with the fine word at zero");
    fine_word = {9'd256, 16'd0};

    // preset_load clears the windows and flags
    run(512, 8, 1'b0, lock_at);
    preset_load = 1'b1;
    run(1, 8, 1'b0, lock_at);
    preset_load = 1'b0;
    check(lock == 1'b0 && balance_ok == 1'b0 && corr_ok == 1'b0, "preset_load does not clear the flags");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
