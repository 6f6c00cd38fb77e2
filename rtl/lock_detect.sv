// Lock detector on the inverted reference. Over each window of 256 reference cycles it counts the early
// decisions, which sit near 128 while the bang-bang loop dithers around lock. Lock is asserted after a
// window inside the inner band and dropped after a window outside the outer band, or at once when the fine
// word reaches an end of its range.
module lock_detect #(
  parameter int LOCK_BAND   = 32,
  parameter int UNLOCK_BAND = 64
) (
  input  logic        clk_ref,
  input  logic        rstn,
  input  logic        early,
  input  logic        late,
  input  logic [24:0] fine_word,
  output logic        lock
);

  logic [7:0] cycle_count;
  logic [8:0] early_count;
  logic [8:0] early_total;
  logic [8:0] imbalance;
  logic       window_end;
  logic       fine_at_end;

  assign early_total = early_count + {8'd0, early && !late};
  assign imbalance   = (early_total >= 9'd128) ? early_total - 9'd128 : 9'd128 - early_total;
  assign window_end  = (cycle_count == 8'd255);
  assign fine_at_end = (fine_word == 25'd0) || (fine_word == '1);

  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      cycle_count <= 8'd0;
      early_count <= 9'd0;
      lock        <= 1'b0;
    end else begin
      cycle_count <= cycle_count + 8'd1;
      early_count <= window_end ? 9'd0 : early_total;

      if (fine_at_end)
        lock <= 1'b0;
      else if (window_end && imbalance <= 9'(LOCK_BAND))
        lock <= 1'b1;
      else if (window_end && imbalance > 9'(UNLOCK_BAND))
        lock <= 1'b0;
    end
  end

endmodule
