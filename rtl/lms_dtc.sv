// Sign-data LMS on the DTC gain G and the three phase offsets, on the inverted reference. Each decision
// is paired with the residue r and phase k of the edge it judged, handed over from the fb domain. G moves
// by the sign times (r - mean of r), so an early edge at a high residue raises G, and holds on an integer
// channel. The offsets move with zero sum, each phase weighted by its share of the recent decisions, so they
// learn at the pointer's handovers and hold while it rests on one phase. They hold altogether while G adapts on
// a channel that pairs every phase with one residue. While the sequencer calibrates G from its preset, G adapts
// with twice the step and without the balance, which its own residue error can break.
module lms_dtc (
  input  logic        clk_ref,
  input  logic        rstn,
  input  logic        lms_enable,
  input  logic        calibrating,
  input  logic        balance_ok,
  input  logic [3:0]  lms_mu,
  input  logic        gain_load,
  input  logic [17:0] gain_preset,
  input  logic        early,
  input  logic        late,
  input  logic [13:0] edge_residue,
  input  logic [1:0]  edge_phase,
  input  logic [19:0] channel_frac,
  output logic [17:0] dtc_gain,
  output logic [7:0]  dtc_offset1,
  output logic [7:0]  dtc_offset2,
  output logic [7:0]  dtc_offset3
);

  // G with 16 fraction bits, offsets in codes with 16 fraction bits
  localparam int GAIN_FRACTION   = 16;
  localparam int OFFSET_BITS     = 26;
  localparam int OFFSET_FRACTION = 16;
  localparam logic signed [OFFSET_BITS-1:0] OFFSET_LIMIT = OFFSET_BITS'(255 << OFFSET_FRACTION);
  localparam int MEAN_SHIFT      = 8;
  localparam int SHARE_BITS      = 8;
  localparam int SHARE_SHIFT     = 4;
  localparam logic [SHARE_BITS:0] SHARE_FULL = (SHARE_BITS+1)'(1 << SHARE_BITS);

  logic [18+GAIN_FRACTION-1:0] gain_acc;
  logic [13+MEAN_SHIFT:0]      residue_mean;
  logic signed [OFFSET_BITS-1:0] offset_acc [4];
  logic [7:0] window_count;
  logic [3:0] phases_seen;
  logic [2:0] first_bin [4];
  logic [3:0] residue_varied;
  logic       bins_agree;
  logic [SHARE_BITS:0] phase_share [4];
  logic       offsets_free;
  logic [19:0] frac_last;
  logic        frac_zero;
  logic        channel_change;

  logic        running;
  logic        gain_running;
  logic        decided;
  logic        sign_early;
  logic signed [14:0] residue_data;
  logic [3:0]  gain_shift;
  logic signed [25:0] gain_step;
  logic signed [35:0] gain_sum;
  logic signed [OFFSET_BITS-1:0] other_step [4];
  logic signed [OFFSET_BITS-1:0] judged_step;
  logic signed [OFFSET_BITS-1:0] offset_new [4];
  logic        offset_in_range;
  logic signed [OFFSET_BITS-1:0] offset_relative [3];

  assign running        = lms_enable && balance_ok;
  assign gain_running   = lms_enable && (balance_ok || calibrating);
  assign frac_zero      = (channel_frac == 20'd0);
  assign channel_change = (channel_frac != frac_last);
  assign decided        = early ^ late;
  assign sign_early     = early;

  // zero-mean data, r less its running mean, in units of 2^-14
  assign residue_data = 15'({1'b0, edge_residue}) - 15'({1'b0, residue_mean[13+MEAN_SHIFT -: 14]});

  // Gain step, (r - mean) 2^(8 - mu) in units of G. While G calibrates from its preset the step is doubled, so
  // a preset three times off at the slow corner still settles well inside the 40,000 cycles allowed.
  assign gain_shift = (calibrating && lms_mu != 4'd0) ? lms_mu - 4'd1 : lms_mu;
  assign gain_step  = (26'(residue_data) <<< 10) >>> gain_shift;
  assign gain_sum  = sign_early ? 36'(gain_acc) + 36'(gain_step) : 36'(gain_acc) - 36'(gain_step);

  // Every other phase moves against the sign in proportion to its share of the recent decisions, and the phase
  // judged takes the sum of those steps, so the four always add to zero. The shares make the data zero-mean over
  // the last few decisions: while the pointer rests on one phase the others' shares decay to zero and nothing
  // moves, because there the loop's own phase and that phase's offset can't be told apart.
  // A full share moves an offset by 2^-mu codes a decision (0.1 ps at mu = 3 and the slow corner), about what the
  // loop's proportional path moves the edge in a cycle, so a handover's jump is shared between the two and not
  // overshot. At four times that step the offsets overshot every handover near 60 and swung from one turn of the
  // pointer to the next, a tone at e f_ref / 8.
  always_comb begin
    offset_in_range = 1'b1;
    judged_step = '0;
    for (int phase = 0; phase < 4; phase++) begin
      other_step[phase] = '0;
      if (2'(phase) != edge_phase)
        other_step[phase] = (OFFSET_BITS'(phase_share[phase]) << (OFFSET_FRACTION - SHARE_BITS)) >>> lms_mu;
      judged_step = judged_step + other_step[phase];
    end
    for (int phase = 0; phase < 4; phase++) begin
      if (2'(phase) == edge_phase)
        offset_new[phase] = sign_early ? offset_acc[phase] + judged_step : offset_acc[phase] - judged_step;
      else
        offset_new[phase] = sign_early ? offset_acc[phase] - other_step[phase] : offset_acc[phase] + other_step[phase];
      if (offset_new[phase] > OFFSET_LIMIT || offset_new[phase] < -OFFSET_LIMIT)
        offset_in_range = 1'b0;
    end
  end

  // G and the offsets
  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      gain_acc <= '0;
      for (int phase = 0; phase < 4; phase++)
        offset_acc[phase] <= '0;
    end else begin
      if (gain_load)
        gain_acc <= {gain_preset, GAIN_FRACTION'(0)};
      else if (gain_running && decided && !frac_zero)
        gain_acc <= gain_sum[35] ? '0 : (gain_sum[34:18+GAIN_FRACTION] != '0) ? '1 : gain_sum[18+GAIN_FRACTION-1:0];

      if (running && decided && offset_in_range && offsets_free && !channel_change)
        for (int phase = 0; phase < 4; phase++)
          offset_acc[phase] <= offset_new[phase];
    end
  end

  // Running mean of r, the phases seen in each window of 256 decisions, and whether any phase met residues in
  // more than one eighth of their range. On 2N = 58.6667, for example, every phase comes with one residue, so
  // the offsets could absorb a gain error and G would settle wrong. The offsets then hold, and G adapts alone.
  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      residue_mean   <= '0;
      frac_last      <= 20'd0;
      window_count   <= 8'd0;
      phases_seen    <= 4'd0;
      residue_varied <= 4'd0;
      offsets_free   <= 1'b0;
      for (int phase = 0; phase < 4; phase++)
        first_bin[phase] <= 3'd0;
    end else begin
      residue_mean <= residue_mean + (14+MEAN_SHIFT)'(signed'(residue_data));
      frac_last    <= channel_frac;

      // A new channel starts a fresh window with the offsets held, so they can't follow the old pairing.
      if (channel_change) begin
        window_count   <= 8'd0;
        phases_seen    <= 4'd0;
        residue_varied <= 4'd0;
        offsets_free   <= 1'b0;
      end else if (window_count == 8'd255) begin
        window_count   <= 8'd0;
        offsets_free   <= frac_zero || (residue_varied != 4'd0) || bins_agree;
        phases_seen    <= 4'd0;
        residue_varied <= 4'd0;
      end else begin
        window_count <= window_count + 8'd1;
        phases_seen  <= phases_seen | (4'd1 << edge_phase);
        if (!phases_seen[edge_phase])
          first_bin[edge_phase] <= edge_residue[13:11];
        else if (first_bin[edge_phase] != edge_residue[13:11])
          residue_varied[edge_phase] <= 1'b1;
      end
    end
  end

  // Phases that met one residue bin alike, as k and k + 2 do on 2N = 58 + 2^-12, can't trade a gain error for
  // offsets, so they free the offsets as a spread of residues does.
  always_comb begin
    bins_agree = 1'b1;
    for (int phase = 0; phase < 4; phase++)
      for (int other = 0; other < 4; other++)
        if (phases_seen[phase] && phases_seen[other] && first_bin[phase] != first_bin[other])
          bins_agree = 1'b0;
  end

  // Each phase's share of the recent decisions, a running mean over about 16. The rounding lets a share reach
  // exactly zero and exactly one, so a phase that has gone idle stops moving altogether.
  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      for (int phase = 0; phase < 4; phase++)
        phase_share[phase] <= '0;
    end else if (decided) begin
      for (int phase = 0; phase < 4; phase++)
        if (2'(phase) == edge_phase)
          phase_share[phase] <= phase_share[phase] + ((SHARE_FULL - phase_share[phase]
                                                       + (SHARE_BITS+1)'((1 << SHARE_SHIFT) - 1)) >> SHARE_SHIFT);
        else
          phase_share[phase] <= phase_share[phase] - ((phase_share[phase]
                                                       + (SHARE_BITS+1)'((1 << SHARE_SHIFT) - 1)) >> SHARE_SHIFT);
    end
  end

  // Offsets go out relative to phase 0, whose code carries none.
  always_comb
    for (int phase = 1; phase < 4; phase++)
      offset_relative[phase - 1] = offset_acc[phase] - offset_acc[0] + OFFSET_BITS'(1 << (OFFSET_FRACTION - 1));

  function automatic logic [7:0] offset_code(input logic signed [OFFSET_BITS-1:0] value);
    logic signed [OFFSET_BITS-OFFSET_FRACTION-1:0] whole;
    whole = (OFFSET_BITS-OFFSET_FRACTION)'(value >>> OFFSET_FRACTION);
    if (whole > 127)
      return 8'sd127;
    else if (whole < -128)
      return -8'sd128;
    else
      return whole[7:0];
  endfunction

  assign dtc_gain    = gain_acc[18+GAIN_FRACTION-1 -: 18];
  assign dtc_offset1 = offset_code(offset_relative[0]);
  assign dtc_offset2 = offset_code(offset_relative[1]);
  assign dtc_offset3 = offset_code(offset_relative[2]);

endmodule
