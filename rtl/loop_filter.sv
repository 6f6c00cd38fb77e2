// Bang-bang loop filter on the inverted reference, giving the fine word (9-bit integer, 16-bit fraction).
// An early decision means the DCO is fast, so both paths raise the word, which adds capacitance. Each gear
// has its own proportional and integral gain, freeze holds the word, and the integrator and word are clamped
// to the ends of the fine range. The candidates for early, late and no decision are formed from registers,
// so the decision itself only drives a select, and fine_word_next feeds the modulator on the same edge.
// Reset gives the middle of the range, and preset_load loads fine_preset on the next edge.
module loop_filter (
  input  logic        clk_ref,
  input  logic        rstn,
  input  logic        early,
  input  logic        late,
  input  logic        gear_high,
  input  logic [23:0] kp_high,
  input  logic [23:0] ki_high,
  input  logic [23:0] kp_normal,
  input  logic [23:0] ki_normal,
  input  logic        freeze,
  input  logic [24:0] fine_preset,
  input  logic        preset_load,
  output logic [24:0] fine_word,
  output logic [24:0] fine_word_next
);

  localparam logic [26:0] WORD_MAX = 27'h1FF_FFFF;
  localparam logic [24:0] WORD_RESET = {9'd256, 16'd0};

  logic [24:0] integral;
  logic [24:0] integral_next;
  logic [23:0] kp;
  logic [23:0] ki;
  logic [24:0] integral_up;
  logic [24:0] integral_down;
  logic [24:0] word_up;
  logic [24:0] word_down;
  logic        step_up;
  logic        step_down;

  function automatic logic [24:0] add_clamped(input logic [24:0] base, input logic [23:0] step);
    logic [26:0] sum;
    sum = {2'b00, base} + {3'b000, step};
    return (sum > WORD_MAX) ? WORD_MAX[24:0] : sum[24:0];
  endfunction

  function automatic logic [24:0] subtract_clamped(input logic [24:0] base, input logic [23:0] step);
    logic [25:0] difference;
    difference = {1'b0, base} - {2'b00, step};
    return difference[25] ? 25'd0 : difference[24:0];
  endfunction

  assign kp = gear_high ? kp_high : kp_normal;
  assign ki = gear_high ? ki_high : ki_normal;

  // candidates
  assign integral_up   = add_clamped(integral, ki);
  assign integral_down = subtract_clamped(integral, ki);
  assign word_up       = add_clamped(integral_up, kp);
  assign word_down     = subtract_clamped(integral_down, kp);

  // decision select; both asserted is not a valid decision and counts as none
  assign step_up   = early && !late && !freeze;
  assign step_down = late && !early && !freeze;

  assign integral_next  = step_up ? integral_up : step_down ? integral_down : integral;
  assign fine_word_next = step_up ? word_up : step_down ? word_down : freeze ? fine_word : integral;

  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      integral  <= WORD_RESET;
      fine_word <= WORD_RESET;
    end else if (preset_load) begin
      integral  <= fine_preset;
      fine_word <= fine_preset;
    end else begin
      integral  <= integral_next;
      fine_word <= fine_word_next;
    end
  end

endmodule
