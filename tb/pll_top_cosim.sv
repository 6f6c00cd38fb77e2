// d_cosim wrapper of pll_top, with its configuration from parameters.
`timescale 1ps / 1fs

module pll_top_cosim #(
  parameter int CHANNEL_INT   = 58,
  parameter int CHANNEL_FRAC  = 734003,
  parameter int CHANNEL_RECIP = int'(((64'd1 << 44) / (64'(CHANNEL_INT) * 64'd1048576 + 64'(CHANNEL_FRAC)) + 64'd1) >> 1),
  parameter int DTC_GAIN      = 160000,
  parameter int DTC_PEDESTAL  = 40,
  parameter int DTC_OFFSET1   = 0,
  parameter int DTC_OFFSET2   = 0,
  parameter int DTC_OFFSET3   = 0,
  parameter int COARSE_CODE   = 32,
  parameter int KP_HIGH       = 589824,
  parameter int KI_HIGH       = 4096,
  parameter int KP_NORMAL     = 16384,
  parameter int KI_NORMAL     = 256,
  parameter int FINE_PRESET   = 16777216,
  parameter int ACC_PRESET    = 0,
  parameter int PTR_PRESET    = 0,
  parameter int FREEZE        = 0,
  parameter int FREEZE_CYCLES = 0,
  parameter int GEAR_MODE     = 0
) (
  input  logic [4:0]  din,
  output logic [59:32] dout_high,
  output logic [31:0]  dout_low
);

  logic        clk_ref;
  logic        fb;
  logic        early;
  logic        late;
  logic        rstn;
  logic [1:0]  power_on = 2'd0;
  logic        freeze;
  logic [15:0] ref_cycles;
  logic        dco_en;
  logic        div_rstn;
  logic        modulus;
  logic [1:0]  ptr;
  logic [9:0]  dtc_code;
  logic [5:0]  coarse;
  logic [30:0] fine_therm;
  logic [3:0]  fine_bin;
  logic [2:0]  fine_dither;
  logic        lock;
  logic [59:0] outputs;

  assign {late, early, fb, clk_ref} = din[3:0];

  // Reset is held high at time 0 and pulled low at 1 ps before it follows din[4] from 2 ps. The falling edge
  // loads the presets after the parameter nets have settled, which an input low from time 0 never gives.
  initial begin
    #1 power_on = 2'd1;
    #1 power_on = 2'd2;
  end

  assign rstn = (power_on == 2'd0) || (power_on == 2'd2 && din[4]);

  // Freeze for the first FREEZE_CYCLES reference cycles after reset, for warm-up in a transistor run.
  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn)
      ref_cycles <= 16'd0;
    else if (ref_cycles != 16'hFFFF)
      ref_cycles <= ref_cycles + 16'd1;
  end

  assign freeze = (FREEZE != 0) || (int'(ref_cycles) < FREEZE_CYCLES);

  pll_top u_pll_top (
    .clk_ref      (clk_ref),
    .fb           (fb),
    .early        (early),
    .late         (late),
    .rstn         (rstn),
    .channel_int  (6'(CHANNEL_INT)),
    .channel_frac (20'(CHANNEL_FRAC)),
    .channel_recip(18'(CHANNEL_RECIP)),
    .dtc_gain     (18'(DTC_GAIN)),
    .dtc_pedestal (10'(DTC_PEDESTAL)),
    .dtc_offset1  (8'(DTC_OFFSET1)),
    .dtc_offset2  (8'(DTC_OFFSET2)),
    .dtc_offset3  (8'(DTC_OFFSET3)),
    .coarse_code  (6'(COARSE_CODE)),
    .kp_high      (24'(KP_HIGH)),
    .ki_high      (24'(KI_HIGH)),
    .kp_normal    (24'(KP_NORMAL)),
    .ki_normal    (24'(KI_NORMAL)),
    .fine_preset  (25'(FINE_PRESET)),
    .acc_preset   (20'(ACC_PRESET)),
    .ptr_preset   (2'(PTR_PRESET)),
    .freeze       (freeze),
    .gear_mode    (2'(GEAR_MODE)),
    .dco_en       (dco_en),
    .div_rstn     (div_rstn),
    .modulus      (modulus),
    .ptr          (ptr),
    .dtc_code     (dtc_code),
    .coarse       (coarse),
    .fine_therm   (fine_therm),
    .fine_bin     (fine_bin),
    .fine_dither  (fine_dither),
    .lock         (lock)
  );

  assign outputs = {lock, fine_dither, fine_bin, fine_therm, coarse, dtc_code, ptr, modulus, div_rstn, dco_en};

  // The output vector is split at bit 32, because both d_cosim shims (ivlng and vlnggen) handle at most 32 bits
  // a port. The two ports are listed high first, so the netlist still names dout[59:0] from bit 59 down.
  // Unknown bits are sent as 0.
  always_comb begin
    for (int i = 0; i < 32; i++)
      dout_low[i] = (outputs[i] === 1'b1);
    for (int i = 32; i < 60; i++)
      dout_high[i] = (outputs[i] === 1'b1);
  end

endmodule
