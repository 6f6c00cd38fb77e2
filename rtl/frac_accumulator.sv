// Fractional accumulator, counter modulus, phase pointer and DTC code, clocked by the feedback edge.
// The accumulator runs one fb cycle ahead of the count it serves, so the DTC code for the next edge is
// computed from a residue that has been stable for a whole fb period, registered on the rising edge and
// passed to the DTC on the falling edge, after the edge has left the DTC. Reset loads the state that
// follows a feedback edge whose accumulator value is acc_preset and whose phase is ptr_preset.
module frac_accumulator (
  input  logic        fb,
  input  logic        rstn,
  input  logic [5:0]  channel_int,
  input  logic [19:0] channel_frac,
  input  logic [17:0] channel_recip,
  input  logic [17:0] dtc_gain,
  input  logic [9:0]  dtc_pedestal,
  input  logic [7:0]  dtc_offset1,
  input  logic [7:0]  dtc_offset2,
  input  logic [7:0]  dtc_offset3,
  input  logic [19:0] acc_preset,
  input  logic [1:0]  ptr_preset,
  output logic        modulus,
  output logic [1:0]  ptr,
  output logic [9:0]  dtc_code
);

  localparam int RESIDUE_BITS = 14;

  logic [19:0] acc;
  logic        carry;
  logic [18:0] gain_half;
  logic [9:0]  code_next;

  logic [20:0] preset_sum1;
  logic [20:0] preset_sum2;
  logic [7:0]  preset_total;
  logic [20:0] acc_sum;
  logic [7:0]  phase_total;
  logic [1:0]  ptr_new;
  logic        modulus_new;
  logic [35:0] gain_product;
  logic [18:0] gain_half_new;
  logic [9:0]  code_new;
  logic [9:0]  code_preset;

  // code = p + G r / (I + F) + o_k, rounded and saturated to 0..1023
  function automatic logic [9:0] dtc_code_of(input logic [18:0] gain, input logic [RESIDUE_BITS-1:0] residue,
                                             input logic [1:0] phase);
    logic [32:0] product;
    logic [11:0] delay;
    logic [7:0]  offset;
    logic [13:0] sum;
    product = gain * residue;
    delay   = 12'(({1'b0, product} + 34'(1 << 21)) >> 22);
    case (phase)
      2'd1:    offset = dtc_offset1;
      2'd2:    offset = dtc_offset2;
      2'd3:    offset = dtc_offset3;
      default: offset = 8'd0;
    endcase
    sum = {4'd0, dtc_pedestal} + {2'd0, delay} + {{6{offset[7]}}, offset};
    if (sum[13])
      return 10'd0;
    else if (sum[12:10] != 3'd0)
      return 10'd1023;
    else
      return sum[9:0];
  endfunction

  // preset state, a feedback edge with accumulator value acc_preset made by phase ptr_preset
  assign preset_sum1  = {1'b0, acc_preset} + {1'b0, channel_frac};
  assign preset_sum2  = {1'b0, preset_sum1[19:0]} + {1'b0, channel_frac};
  assign preset_total = {6'd0, ptr_preset} + {2'd0, channel_int} + {7'd0, preset_sum1[20]};

  // accumulator, one count ahead
  assign acc_sum = {1'b0, acc} + {1'b0, channel_frac};

  // modulus and pointer of the next count
  assign phase_total = {6'd0, ptr} + {2'd0, channel_int} + {7'd0, carry};
  assign ptr_new     = phase_total[1:0];
  assign modulus_new = (phase_total[7:2] == 6'd15);

  // gain per half period, G / (I + F), with 8 fraction bits
  assign gain_product  = dtc_gain * channel_recip;
  assign gain_half_new = 19'(gain_product >> 17);

  // Codes for the next edge in operation and for the first edge after reset. The preset one has its own
  // multiplier, so every asynchronous load is a function of inputs alone.
  assign code_new    = dtc_code_of(gain_half, acc[19 -: RESIDUE_BITS], ptr_new);
  assign code_preset = dtc_code_of(gain_half_new, preset_sum1[19 -: RESIDUE_BITS], preset_total[1:0]);

  // fb rising edge: state for the next count
  always_ff @(posedge fb or negedge rstn) begin
    if (!rstn) begin
      acc       <= preset_sum2[19:0];
      carry     <= preset_sum2[20];
      ptr       <= preset_total[1:0];
      modulus   <= (preset_total[7:2] == 6'd15);
      gain_half <= gain_half_new;
      code_next <= code_preset;
    end else begin
      acc       <= acc_sum[19:0];
      carry     <= acc_sum[20];
      ptr       <= ptr_new;
      modulus   <= modulus_new;
      gain_half <= gain_half_new;
      code_next <= code_new;
    end
  end

  // fb falling edge: code to the DTC
  always_ff @(negedge fb or negedge rstn) begin
    if (!rstn)
      dtc_code <= code_preset;
    else
      dtc_code <= code_next;
  end

endmodule
