// Divider control for the phases bench: the fb-clocked accumulator, modulus and pointer.
// Every output moves together a set time after each fb edge, and that time steps through
// 16 offsets across one divide-by-2 period (41.667 ps apart at 3.0 GHz, rounded to 10 ps).
// The 10 ps precision is deliberate. The Icarus shim reports an error whenever ngspice steps back
// by more than one tick, and with ticks longer than the bench's largest time step that never happens.
`timescale 1ns / 10ps

module phases_stim (
    input  wire [0:0] din,   // fb
    output reg  [5:0] dout   // rstn, modulus, ptr0, ptr1, m_low, m_high (M - 57)
);
  localparam int FRACTION_BITS = 20;
  localparam real WRITE_DELAY_NS = 0.3;
  localparam real OFFSET_STEP_NS = 0.041667;
  localparam real RESET_RELEASE_NS = 8.0;

  logic [FRACTION_BITS-1:0] accumulator;
  logic [1:0] pointer;
  int cycle;
  realtime last_edge;

  // channel schedule: 58.7, then 58 + 2^-7, 57.5 and 59.5, which together take every pointer step
  function automatic int integer_part(input int n);
    if (n < 14) return 58;
    else if (n < 21) return 57;
    else return 59;
  endfunction

  function automatic logic [FRACTION_BITS-1:0] fraction(input int n);
    if (n < 8) return FRACTION_BITS'(734003);  // 0.7
    else if (n < 14) return FRACTION_BITS'(1 << (FRACTION_BITS - 7));  // 2^-7
    else return FRACTION_BITS'(1 << (FRACTION_BITS - 1));  // 0.5
  endfunction

  initial begin
    accumulator = '0;
    pointer = 2'd0;
    cycle = 0;
    last_edge = -100.0;
    dout = 6'b000000;
    #(RESET_RELEASE_NS) dout[0] = 1'b1;
  end

  // fb starts high and gives a posedge at time zero, so edges are only taken once reset is released.
  // When ngspice rejects a step just after an fb edge, the shim replays the edge, so a second
  // posedge within 2 ns of the last one is dropped.
  always @(posedge din[0]) if (dout[0] && $realtime - last_edge > 2.0) begin : control
    logic [FRACTION_BITS:0] sum;
    int m, total;
    real delay_ns;

    // The near-integer channel starts two steps short of a carry, as after a channel write.
    if (cycle == 8) accumulator = FRACTION_BITS'((1 << FRACTION_BITS) - (2 << (FRACTION_BITS - 7)));

    sum = {1'b0, accumulator} + {1'b0, fraction(cycle)};
    accumulator = sum[FRACTION_BITS-1:0];
    m = integer_part(cycle) + int'(sum[FRACTION_BITS]);
    total = int'(pointer) + m;
    pointer = 2'(total % 4);
    delay_ns = WRITE_DELAY_NS + OFFSET_STEP_NS * (cycle % 16);
    cycle = cycle + 1;
    last_edge = $realtime;

    dout[1] <= #(delay_ns) (total / 4) == 15;
    dout[2] <= #(delay_ns) pointer[0];
    dout[3] <= #(delay_ns) pointer[1];
    dout[4] <= #(delay_ns) 1'((m - 57) & 1);
    dout[5] <= #(delay_ns) 1'((m - 57) >> 1);
  end
endmodule
