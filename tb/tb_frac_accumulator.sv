// Self-checking testbench of frac_accumulator on 2N = 58.7 and 58 + 2^-7.
`timescale 1ps / 1fs

module tb_frac_accumulator;

  localparam int EDGES = 600;

  logic        fb = 1'b0;
  logic        rstn = 1'b1;
  logic [5:0]  channel_int;
  logic [19:0] channel_frac;
  logic [17:0] channel_recip;
  logic [17:0] dtc_gain = 18'd160000;
  logic [9:0]  dtc_pedestal = 10'd40;
  logic [7:0]  dtc_offset1 = 8'sd5;
  logic [7:0]  dtc_offset2 = -8'sd7;
  logic [7:0]  dtc_offset3 = 8'sd11;
  logic [19:0] acc_preset;
  logic [1:0]  ptr_preset;
  logic        modulus;
  logic [1:0]  ptr;
  logic [9:0]  dtc_code;

  int passed = 0;
  int failed = 0;

  frac_accumulator dut (.*);

  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  function automatic int expected_code(input real residue, input int phase);
    real delay;
    int  offset;
    delay = (real'(dtc_gain) / 4.0) * residue / (real'(channel_int) + real'(channel_frac) / 1048576.0);
    case (phase)
      1:       offset = 5;
      2:       offset = -7;
      3:       offset = 11;
      default: offset = 0;
    endcase
    return int'(dtc_pedestal) + $rtoi(delay + 0.5) + offset;
  endfunction

  // Runs EDGES feedback edges after a reset with the given presets and checks each count against the channel.
  task automatic run_channel(input int integer_part, input int fraction, input int preset, input int preset_phase);
    longint word;
    longint residue_word;
    longint sum_m;
    int     phase_last;
    int     count;
    int     m;
    int     worst_code_error;
    int     errors_m;
    int     errors_residue;
    int     code_changed_at_rise;
    logic [9:0] code_before;

    channel_int   = 6'(integer_part);
    channel_frac  = 20'(fraction);
    word          = longint'(integer_part) * 1048576 + fraction;
    channel_recip = 18'(((64'd1 << 44) / word + 1) >> 1);
    acc_preset    = 20'(preset);
    ptr_preset    = 2'(preset_phase);

    #1000 rstn = 1'b0;
    #1000 rstn = 1'b1;
    #2000;

    sum_m = 0;
    phase_last = preset_phase;
    worst_code_error = 0;
    errors_m = 0;
    errors_residue = 0;
    code_changed_at_rise = 0;

    for (int n = 1; n <= EDGES; n++) begin
      // outputs for count n, just before the edge that ends it
      count = modulus ? 15 : 14;
      m = 4 * count + int'(ptr) - phase_last;
      if (m != integer_part && m != integer_part + 1)
        errors_m++;
      sum_m += m;
      residue_word = longint'(preset) + n * word - sum_m * 1048576;
      if (residue_word < 0 || residue_word >= 1048576)
        errors_residue++;
      begin
        int error;
        error = int'(dtc_code) - expected_code(real'(residue_word) / 1048576.0, int'(ptr));
        if (error < 0)
          error = -error;
        if (error > worst_code_error)
          worst_code_error = error;
      end
      phase_last = int'(ptr);
      code_before = dtc_code;

      // edge n: high 5 ns, low 5 ns
      fb = 1'b1;
      #1;
      if (dtc_code != code_before)
        code_changed_at_rise++;
      #4999 fb = 1'b0;
      #5000;
    end

    check(errors_m == 0, $sformatf("2N=%0d+%0d/2^20: count outside I..I+1 on %0d edges", integer_part, fraction,
                                   errors_m));
    check(errors_residue == 0, $sformatf("2N=%0d+%0d/2^20: sum(M) off n(I+F) by a period or more on %0d edges",
                                         integer_part, fraction, errors_residue));
    check(worst_code_error <= 1, $sformatf("2N=%0d+%0d/2^20: DTC code off by %0d codes", integer_part, fraction,
                                           worst_code_error));
    check(code_changed_at_rise == 0, $sformatf("2N=%0d+%0d/2^20: code moved on the rising edge %0d times",
                                               integer_part, fraction, code_changed_at_rise));
    $display("2N = %0d + %0d/2^20: %0d edges, worst code error %0d", integer_part, fraction, EDGES,
             worst_code_error);
  endtask

  initial begin
    run_channel(58, 734003, 0, 0);
    run_channel(58, 734003, 370000, 3);
    run_channel(58, 8192, 0, 0);
    run_channel(58, 8192, 1040000, 1);
    run_channel(59, 1048575, 524288, 2);
    run_channel(57, 0, 0, 2);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
