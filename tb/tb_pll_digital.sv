// Self-checking testbench of pll_digital: reset, start-up at the pins, band search over APB and a refused channel.
`timescale 1ps / 1fs

module tb_pll_digital;

  localparam real INDUCTANCE = 1.0e-9;
  localparam real CAP_FIXED  = 2.2810e-12;
  localparam real CAP_COARSE = 22.6e-15;
  localparam real CAP_FINE   = 0.176e-15;
  localparam real PI         = 3.14159265358979;

  logic        clk_ref = 1'b1;
  logic        rstn = 1'b1;
  logic        fb = 1'b0;
  logic        early = 1'b0;
  logic        late = 1'b1;
  logic [10:0] window_count = 11'd0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        bias_en;
  logic        dco_en;
  logic        bypass;
  logic        div_rstn;
  logic        window_en;
  logic        modulus;
  logic [1:0]  ptr;
  logic [9:0]  dtc_code;
  logic [5:0]  coarse;
  logic [30:0] fine_therm;
  logic [3:0]  fine_bin;
  logic [2:0]  fine_dither;
  logic        lock;

  int passed = 0;
  int failed = 0;
  int seed = 11;
  int window_cycles = 0;
  int cycle = 0;
  real start_phase;

  logic [99:0] outputs;
  logic [99:0] ever_unknown = '0;
  bit          checking = 1'b0;

  pll_digital dut (.*);

  always #5000 clk_ref = !clk_ref;
  always #3750 pclk = !pclk;

  assign outputs = {prdata, pready, bias_en, dco_en, bypass, div_rstn, window_en, modulus, ptr, dtc_code, coarse,
                    fine_therm, fine_bin, fine_dither, lock};

  always @(outputs or checking)
    if (checking)
      for (int index = 0; index < 100; index++)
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

  function automatic int ones(input logic [30:0] bits);
    int total = 0;
    for (int index = 0; index < 31; index++)
      total += bits[index];
    return total;
  endfunction

  function automatic real dco_hz(input int code, input int units);
    return 1.0 / (2.0 * PI * $sqrt(INDUCTANCE * (CAP_FIXED + code * CAP_COARSE + units * CAP_FINE)));
  endfunction

  // window counter on phase 0 with a random start phase, wrapping at 2048
  always @(negedge clk_ref) begin
    cycle++;
    if (window_en) begin
      window_cycles++;
    end else if (window_cycles != 0) begin
      real edges;
      edges = start_phase + dco_hz(coarse, 16 * ones(fine_therm) + fine_bin + ones({28'd0, fine_dither})) / 2.0 *
              window_cycles * 10.0e-9;
      window_count = 11'(int'($floor(edges)));
      window_cycles = 0;
    end
  end

  always @(posedge window_en)
    start_phase = ($random(seed) & 32'h7FFF_FFFF) / 2147483648.0;

  `include "apb_tasks.svh"

  task automatic wait_state(input logic [3:0] wanted, input int limit, output logic [31:0] status);
    int start = cycle;
    do begin
      repeat (10) @(negedge clk_ref);
      apb_read(8'h20, status);
    end while (status[11:8] != wanted && cycle - start < limit);
  endtask

  initial begin
    logic [31:0] status;
    logic [31:0] value;
    int bias_at;
    real target;
    real best;

    #1000 rstn = 1'b0; presetn = 1'b0;
    #1 checking = 1'b1;
    #30000 rstn = 1'b1; presetn = 1'b1;
    #20000;
    check(!bias_en && !dco_en && !div_rstn && !window_en && !lock, "reset leaves everything off");
    check(dut.active_pedestal == 10'd53, $sformatf("active pedestal resets to %0d", dut.active_pedestal));

    // start-up at the pins
    apb_write(8'h04, {6'd0, 6'd58, 20'd734003});
    apb_write(8'h00, {25'd0, 4'd3, 3'b001});
    wait (bias_en);
    bias_at = cycle;
    wait (dco_en);
    check(cycle - bias_at == 200, $sformatf("dco_en %0d cycles after bias_en", cycle - bias_at));
    check(bypass, "bypass high with the DCO enable");
    wait (!bypass);
    check(cycle - bias_at == 300 && !div_rstn, $sformatf("bypass opens %0d cycles after bias_en", cycle - bias_at));

    // band search through the pins, with the divider held until it ends
    wait_state(4'd6, 3000, status);
    check(status[11:8] == 4'd6 && div_rstn, $sformatf("phase acquisition reached, state %0d", status[11:8]));
    target = (58 + 734003 / 1048576.0) * 50.0e6;
    best = 1.0e12;
    for (int code = 0; code < 64; code++)
      if ($abs(dco_hz(code, 256) - target) < best)
        best = $abs(dco_hz(code, 256) - target);
    check($abs(dco_hz(coarse, 256) - target) - best <= 3.2e6,
          $sformatf("band %0d is %.2f MHz worse than the nearest", coarse,
                    ($abs(dco_hz(coarse, 256) - target) - best) / 1e6));
    check(status[21:16] == {2'd0, coarse}, "STATUS band matches the coarse pins");

    // refused channel leaves the sequencer alone
    apb_write(8'h04, {6'd0, 6'd60, 20'd1});
    repeat (20) @(negedge clk_ref);
    apb_read(8'h20, status);
    check(status[4] && status[11:8] >= 4'd6, "refused channel sets the error and does not restart");
    apb_read(8'h04, value);
    check(value == {6'd0, 6'd58, 20'd734003}, "refused channel leaves CHANNEL alone");

    // disable
    apb_write(8'h00, {25'd0, 4'd3, 3'b000});
    repeat (10) @(negedge clk_ref);
    check(!bias_en && !dco_en && !div_rstn && !lock, "disable turns everything off");

    check(ever_unknown == '0, $sformatf("outputs unknown after reset: %h", ever_unknown));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
