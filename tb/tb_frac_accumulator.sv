// Self-checking testbench of frac_accumulator: counts, codes, preset edge and the residue handed to the LMS.
`timescale 1ps / 1fs

module tb_frac_accumulator;

  localparam int EDGES = 600;

  logic        fb = 1'b0;
  logic        rstn = 1'b1;
  logic [5:0]  channel_int;
  logic [19:0] channel_frac;
  logic [17:0] channel_recip;
  logic [17:0] dtc_gain = 18'd160000;
  logic [18:0] gain_half;
  logic [9:0]  dtc_pedestal = 10'd53;
  logic [7:0]  dtc_offset1 = 8'sd5;
  logic [7:0]  dtc_offset2 = -8'sd7;
  logic [7:0]  dtc_offset3 = 8'sd11;
  logic [19:0] acc_preset;
  logic [1:0]  ptr_preset;
  logic        fb_preset_load = 1'b0;
  logic        modulus;
  logic [1:0]  ptr;
  logic [9:0]  dtc_code;
  logic [13:0] edge_residue;
  logic [1:0]  edge_phase;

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

  // Runs EDGES feedback edges after a reset and a preset edge, and checks each count against the channel.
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
    int     errors_handover;
    logic [9:0] code_before;

    channel_int   = 6'(integer_part);
    channel_frac  = 20'(fraction);
    word          = longint'(integer_part) * 1048576 + fraction;
    channel_recip = 18'(((64'd1 << 44) / word + 1) >> 1);
    gain_half     = 19'((36'(dtc_gain) * 36'(channel_recip)) >> 17);
    acc_preset    = 20'(preset);
    ptr_preset    = 2'(preset_phase);

    // reset to constants
    #1000 rstn = 1'b0;
    #1000;
    check(ptr == 2'd0 && modulus == 1'b0 && dtc_code == 10'd0 && edge_residue == 14'd0,
          "reset does not give constant zeros");
    rstn = 1'b1;

    // preset edge, held over two pulses to show that a repeated load gives the same state
    fb_preset_load = 1'b1;
    repeat (2) begin
      #1000 fb = 1'b1;
      #1000 fb = 1'b0;
    end
    #1000 fb_preset_load = 1'b0;
    check(edge_residue == 14'(preset >> 6) && edge_phase == 2'(preset_phase),
          "preset edge does not hand over its own residue and phase");
    #1000;

    sum_m = 0;
    phase_last = preset_phase;
    worst_code_error = 0;
    errors_m = 0;
    errors_residue = 0;
    code_changed_at_rise = 0;
    errors_handover = 0;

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
      if (edge_residue != 14'(residue_word >> 6) || edge_phase != 2'(phase_last))
        errors_handover++;
      #4999 fb = 1'b0;
      #5000;
    end

    check(errors_m == 0, $sformatf("2N=%0d+%0d/2^20: count outside I..I+1 on %0d edges", integer_part, fraction,
                                   errors_m));
    check(errors_residue == 0, $sformatf("2N=%0d+%0d/2^20: sum(M) off n(I+F) by a period or more on %0d edges",
                                         integer_part, fraction, errors_residue));
    check(worst_code_error <= 1, $sformatf("2N=%0d+%0d/2^20: DTC code off by %0d codes", integer_part, fraction,
                                           worst_code_error));
    check(errors_handover == 0, $sformatf("2N=%0d+%0d/2^20: wrong residue or phase handed over on %0d edges",
                                          integer_part, fraction, errors_handover));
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
