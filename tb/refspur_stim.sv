// Divider and DTC control for the reference spur bench: the fb-domain accumulator on a fixed channel.
// Modulus and pointer move 0.3 ns after fb rises and the DTC code 0.1 ns after it falls, as in the logic.
`timescale 1ns / 10ps

module refspur_stim #(
  parameter int CHANNEL_INT = 58,
  parameter int CHANNEL_FRAC = 734003,
  parameter int PEDESTAL = 26,
  parameter int GAIN = 25000,              // DTC codes per reference period
  parameter real RESET_RELEASE_NS = 8.0
) (
  input  wire [0:0]  din,                  // fb
  output reg  [13:0] dout                  // k9..k0, ptr1, ptr0, modulus, rstn
);
  localparam int FRACTION_BITS = 20;
  localparam real WRITE_DELAY_NS = 0.3;
  localparam real CODE_DELAY_NS = 0.1;

  logic [FRACTION_BITS-1:0] accumulator;
  logic [1:0] pointer;
  int code;
  realtime last_edge;

  initial begin
    accumulator = '0;
    pointer = 2'd0;
    code = PEDESTAL;
    last_edge = -100.0;
    dout = 14'(PEDESTAL) << 4;
    #(RESET_RELEASE_NS) dout[0] = 1'b1;
  end

  // A rejected ngspice step can replay an fb edge, so a second rising edge within 2 ns is dropped.
  always @(posedge din[0]) if (dout[0] && $realtime - last_edge > 2.0) begin : count
    logic [FRACTION_BITS:0] sum;
    int m, total;
    real residue;

    sum = {1'b0, accumulator} + {1'b0, FRACTION_BITS'(CHANNEL_FRAC)};
    accumulator = sum[FRACTION_BITS-1:0];
    m = CHANNEL_INT + int'(sum[FRACTION_BITS]);
    total = int'(pointer) + m;
    pointer = 2'(total % 4);
    residue = real'(accumulator) / real'(1 << FRACTION_BITS);
    code = PEDESTAL + int'($floor(GAIN * residue / (CHANNEL_INT + real'(CHANNEL_FRAC) / (1 << FRACTION_BITS)) + 0.5));
    if (code > 1023) code = 1023;
    last_edge = $realtime;

    dout[1] <= #(WRITE_DELAY_NS) (total / 4) == 15;
    dout[2] <= #(WRITE_DELAY_NS) pointer[0];
    dout[3] <= #(WRITE_DELAY_NS) pointer[1];
  end

  always @(negedge din[0]) if (dout[0] && $realtime - last_edge < 8.0)
    dout[13:4] <= #(CODE_DELAY_NS) 10'(code);
endmodule
