// Lock detector on the inverted reference. Over each window of 256 reference cycles it counts the early
// decisions, which sit near 128 while the bang-bang loop dithers around its lock point, and sums the sign
// times (r - 1/2), which stays small only when the DTC cancels the residue. balance_ok and corr_ok each
// have an inner band to set and an outer band to clear. lock needs both to set, and once set it clears on
// a lost balance or the fine word at an end of its range, while corr_ok goes on reporting the correlation.
// The sequencer relocks on either of those.
module lock_detect #(
  parameter int LOCK_BAND   = 32,
  parameter int UNLOCK_BAND = 64,
  // |sum of s (r - 1/2)| over a window, in units of 2^-14; 2^18 is 1/16 a decision
  parameter int CORR_LOCK   = 1 << 18,
  parameter int CORR_UNLOCK = 1 << 19
) (
  input  logic        clk_ref,
  input  logic        rstn,
  input  logic        preset_load,
  input  logic        early,
  input  logic        late,
  input  logic [13:0] edge_residue,
  input  logic        frac_zero,
  input  logic [24:0] fine_word,
  output logic        lock,
  output logic        balance_ok,
  output logic        corr_ok
);

  logic [7:0]  cycle_count;
  logic [8:0]  early_count;
  logic [8:0]  early_total;
  logic [8:0]  imbalance;
  logic signed [23:0] corr_sum;
  logic signed [23:0] corr_total;
  logic signed [13:0] centred;
  logic [23:0] corr_magnitude;
  logic        window_end;
  logic        fine_at_end;
  logic        balance_next;
  logic        corr_next;

  assign early_total = early_count + {8'd0, early && !late};
  assign imbalance   = (early_total >= 9'd128) ? early_total - 9'd128 : 9'd128 - early_total;
  assign window_end  = (cycle_count == 8'd255);
  assign fine_at_end = (fine_word == 25'd0) || (fine_word == '1);

  // sign times (r - 1/2)
  assign centred    = {~edge_residue[13], edge_residue[12:0]};
  assign corr_total = (early && !late) ? corr_sum + 24'(centred) :
                      (late && !early) ? corr_sum - 24'(centred) : corr_sum;
  assign corr_magnitude = corr_total[23] ? 24'(-corr_total) : 24'(corr_total);

  // An integer channel has no residue to cancel, so the correlation test counts as met there.
  always_comb begin
    balance_next = balance_ok;
    if (imbalance <= 9'(LOCK_BAND))
      balance_next = 1'b1;
    else if (imbalance > 9'(UNLOCK_BAND))
      balance_next = 1'b0;

    corr_next = corr_ok;
    if (frac_zero || corr_magnitude <= 24'(CORR_LOCK))
      corr_next = 1'b1;
    else if (corr_magnitude > 24'(CORR_UNLOCK))
      corr_next = 1'b0;
  end

  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      cycle_count <= 8'd0;
      early_count <= 9'd0;
      corr_sum    <= '0;
      balance_ok  <= 1'b0;
      corr_ok     <= 1'b0;
      lock        <= 1'b0;
    end else if (preset_load) begin
      cycle_count <= 8'd0;
      early_count <= 9'd0;
      corr_sum    <= '0;
      balance_ok  <= 1'b0;
      corr_ok     <= 1'b0;
      lock        <= 1'b0;
    end else begin
      cycle_count <= cycle_count + 8'd1;
      early_count <= window_end ? 9'd0 : early_total;
      corr_sum    <= window_end ? '0 : corr_total;

      if (window_end) begin
        balance_ok <= balance_next;
        corr_ok    <= corr_next;
      end

      // Near a half, r takes two values in turn, and the DTC's INL between them can hold the correlation
      // outside for many windows while the gain is right, so a failing correlation never clears the flag.
      if (fine_at_end)
        lock <= 1'b0;
      else if (window_end)
        lock <= balance_next && (corr_next || lock);
    end
  end

endmodule
