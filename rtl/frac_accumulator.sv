// Fractional accumulator, counter modulus, phase pointer and DTC code, clocked by the feedback edge.
// The accumulator runs one fb cycle ahead of the count it serves, so the DTC code for the next edge is
// computed from a residue that has been stable for a whole fb period, registered on the rising edge and
// passed to the DTC on the falling edge. A rising edge with fb_preset_load high is taken as an edge whose
// accumulator value is acc_preset and whose phase is ptr_preset, and loads the state that follows it.
module frac_accumulator (
  input  logic        fb,
  input  logic        rstn,
  input  logic [5:0]  channel_int,
  input  logic [19:0] channel_frac,
  input  logic [18:0] gain_half,
  input  logic [9:0]  dtc_pedestal,
  input  logic [7:0]  dtc_offset1,
  input  logic [7:0]  dtc_offset2,
  input  logic [7:0]  dtc_offset3,
  input  logic [19:0] acc_preset,
  input  logic [1:0]  ptr_preset,
  input  logic        fb_preset_load,
  output logic        modulus,
  output logic [1:0]  ptr,
  output logic [9:0]  dtc_code,
  output logic [13:0] edge_residue,
  output logic [1:0]  edge_phase
);

  localparam int RESIDUE_BITS = 14;

  logic [19:0] acc;
  logic        carry;
  logic [RESIDUE_BITS-1:0] residue_next_edge;
  logic [18:0] gain_fb;
  logic [7:0]  offset1_fb;
  logic [7:0]  offset2_fb;
  logic [7:0]  offset3_fb;
  logic [9:0]  code_next;

  logic [20:0] preset_sum1;
  logic [20:0] preset_sum2;
  logic [7:0]  preset_total;
  logic [20:0] acc_sum;
  logic [7:0]  phase_total;
  logic [1:0]  ptr_new;
  logic        modulus_new;

  logic [RESIDUE_BITS-1:0] preset_residue;
  logic [RESIDUE_BITS-1:0] acc_residue;
  logic [1:0]  preset_phase;
  logic [18:0] code_gain;
  logic [RESIDUE_BITS-1:0] code_residue;
  logic [1:0]  code_phase;
  logic [7:0]  code_offset;
  logic [32:0] code_product;
  logic [11:0] code_delay;
  logic [13:0] code_sum;
  logic [9:0]  code_new;

  // preset state, a feedback edge with accumulator value acc_preset made by phase ptr_preset
  assign preset_sum1  = {1'b0, acc_preset} + {1'b0, channel_frac};
  assign preset_sum2  = {1'b0, preset_sum1[19:0]} + {1'b0, channel_frac};
  assign preset_total = {6'd0, ptr_preset} + {2'd0, channel_int} + {7'd0, preset_sum1[20]};
  assign preset_residue = preset_sum1[19 -: RESIDUE_BITS];
  assign preset_phase   = preset_total[1:0];

  // accumulator, one count ahead
  assign acc_sum     = {1'b0, acc} + {1'b0, channel_frac};
  assign acc_residue = acc[19 -: RESIDUE_BITS];

  // modulus and pointer of the next count
  assign phase_total = {6'd0, ptr} + {2'd0, channel_int} + {7'd0, carry};
  assign ptr_new     = phase_total[1:0];
  assign modulus_new = (phase_total[7:2] == 6'd15);

  // One multiplier serves both the preset edge and normal edges. On the preset edge the gain and offsets
  // come straight from the reference domain, which holds them still while the load is asserted.
  always_comb begin
    if (fb_preset_load) begin
      code_gain    = gain_half;
      code_residue = preset_residue;
      code_phase   = preset_phase;
    end else begin
      code_gain    = gain_fb;
      code_residue = acc_residue;
      code_phase   = ptr_new;
    end

    case (code_phase)
      2'd1:    code_offset = fb_preset_load ? dtc_offset1 : offset1_fb;
      2'd2:    code_offset = fb_preset_load ? dtc_offset2 : offset2_fb;
      2'd3:    code_offset = fb_preset_load ? dtc_offset3 : offset3_fb;
      default: code_offset = 8'd0;
    endcase
  end

  // code = p + G r / (I + F) + o_k, rounded and saturated to 0..1023
  assign code_product = code_gain * code_residue;
  assign code_delay   = 12'(({1'b0, code_product} + 34'(1 << 21)) >> 22);
  assign code_sum     = {4'd0, dtc_pedestal} + {2'd0, code_delay} + {{6{code_offset[7]}}, code_offset};
  assign code_new     = code_sum[13] ? 10'd0 : (code_sum[12:10] != 3'd0) ? 10'd1023 : code_sum[9:0];

  // fb rising edge: state for the next count, and the residue and phase of this edge for the LMS
  always_ff @(posedge fb or negedge rstn) begin
    if (!rstn) begin
      acc               <= 20'd0;
      carry             <= 1'b0;
      ptr               <= 2'd0;
      modulus           <= 1'b0;
      code_next         <= 10'd0;
      residue_next_edge <= '0;
      edge_residue      <= '0;
      edge_phase        <= 2'd0;
      gain_fb           <= 19'd0;
      offset1_fb        <= 8'd0;
      offset2_fb        <= 8'd0;
      offset3_fb        <= 8'd0;
    end else begin
      gain_fb    <= gain_half;
      offset1_fb <= dtc_offset1;
      offset2_fb <= dtc_offset2;
      offset3_fb <= dtc_offset3;
      code_next  <= code_new;

      if (fb_preset_load) begin
        acc               <= preset_sum2[19:0];
        carry             <= preset_sum2[20];
        ptr               <= preset_phase;
        modulus           <= (preset_total[7:2] == 6'd15);
        residue_next_edge <= preset_residue;
        edge_residue      <= acc_preset[19 -: RESIDUE_BITS];
        edge_phase        <= ptr_preset;
      end else begin
        acc               <= acc_sum[19:0];
        carry             <= acc_sum[20];
        ptr               <= ptr_new;
        modulus           <= modulus_new;
        residue_next_edge <= acc_residue;
        edge_residue      <= residue_next_edge;
        edge_phase        <= ptr;
      end
    end
  end

  // fb falling edge: code to the DTC
  always_ff @(negedge fb or negedge rstn) begin
    if (!rstn)
      dtc_code <= 10'd0;
    else
      dtc_code <= code_next;
  end

endmodule
