// d_cosim wrapper of pll_top, with its configuration from parameters.
`timescale 1ps / 1fs

module pll_top_cosim #(
  parameter int CHANNEL_INT   = 58,
  parameter int CHANNEL_FRAC  = 734003,
  parameter int CHANNEL_RECIP = int'(((64'd1 << 44) / (64'(CHANNEL_INT) * 64'd1048576 + 64'(CHANNEL_FRAC)) + 64'd1) >> 1),
  parameter int DTC_GAIN      = 160000,
  parameter int DTC_PEDESTAL  = 53,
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
  parameter int GEAR_MODE     = 0,
  parameter int LMS_ENABLE    = 0,
  parameter int LMS_MU        = 4
) (
  input  logic [4:0]  din,
  output logic [59:32] dout_high,
  output logic [31:0]  dout_low
);

  logic        clk_ref;
  logic        fb;
  logic        early;
  logic        late;
  logic        run;
  logic [3:0]  step = 4'd0;
  logic        core_rstn;
  logic        core_clk_ref;
  logic        core_fb;
  logic        loads;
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

  // outside the bit map, kept for waveforms and traces
  /* verilator lint_off UNUSEDSIGNAL */
  logic        balance_ok;
  logic        corr_ok;
  logic [17:0] dtc_gain;
  logic [7:0]  dtc_offset1;
  logic [7:0]  dtc_offset2;
  logic [7:0]  dtc_offset3;
  logic [24:0] fine_word;
  /* verilator lint_on UNUSEDSIGNAL */

  logic [59:0] outputs;

  assign {late, early, fb, clk_ref} = din[3:0];

  // The offsets reset to zero and are learnt by the LMS, so these parameters must stay at zero.
  if (DTC_OFFSET1 != 0 || DTC_OFFSET2 != 0 || DTC_OFFSET3 != 0) begin : gen_offset_check
    $error("pll_top_cosim: DTC_OFFSET1..3 must be 0, the offsets reset to zero and are set by the LMS");
  end

  // Start-up, one step a picosecond: reset to constants at 1 ps, then the wrapper's own clock edges load the
  // presets (two reference falls for G and the gain per half period, then one fb pulse for the divider
  // state) before the core takes the bench's clocks at 9 ps. The loads stay asserted until 10 ps and then
  // follow the bench's reset, so the state at its release is the preset state.
  initial
    for (int i = 1; i <= 10; i++)
      #1 step = 4'(i);

  assign core_rstn = (step != 4'd1);
  assign run       = (step == 4'd0) || (step >= 4'd2 && din[4]);
  assign loads     = (step >= 4'd2 && step <= 4'd9) || !din[4];

  always_comb begin
    case (step)
      4'd2, 4'd4, 4'd6, 4'd7, 4'd8: begin core_clk_ref = 1'b1; core_fb = (step == 4'd7); end
      4'd3, 4'd5:                   begin core_clk_ref = 1'b0; core_fb = 1'b0; end
      default:                      begin core_clk_ref = clk_ref; core_fb = fb; end
    endcase
  end

  // Freeze for the first FREEZE_CYCLES reference cycles after the bench's reset, for warm-up in a transistor run.
  always_ff @(negedge clk_ref or negedge run) begin
    if (!run)
      ref_cycles <= 16'd0;
    else if (ref_cycles != 16'hFFFF)
      ref_cycles <= ref_cycles + 16'd1;
  end

  assign freeze = (FREEZE != 0) || (int'(ref_cycles) < FREEZE_CYCLES);

  pll_top u_pll_top (
    .clk_ref       (core_clk_ref),
    .fb            (core_fb),
    .early         (early),
    .late          (late),
    .rstn          (core_rstn),
    .channel_int   (6'(CHANNEL_INT)),
    .channel_frac  (20'(CHANNEL_FRAC)),
    .channel_recip (18'(CHANNEL_RECIP)),
    .dtc_pedestal  (10'(DTC_PEDESTAL)),
    .coarse_code   (6'(COARSE_CODE)),
    .kp_high       (24'(KP_HIGH)),
    .ki_high       (24'(KI_HIGH)),
    .kp_normal     (24'(KP_NORMAL)),
    .ki_normal     (24'(KI_NORMAL)),
    .fine_preset   (25'(FINE_PRESET)),
    .preset_load   (loads),
    .acc_preset    (20'(ACC_PRESET)),
    .ptr_preset    (2'(PTR_PRESET)),
    .fb_preset_load(loads),
    .gain_preset   (18'(DTC_GAIN)),
    .gain_load     (loads),
    .freeze        (freeze),
    .gear_mode     (2'(GEAR_MODE)),
    .lms_enable    (LMS_ENABLE != 0),
    .lms_calibrating(1'b0),
    .lms_mu        (4'(LMS_MU)),
    .dco_en        (dco_en),
    .div_rstn      (div_rstn),
    .modulus       (modulus),
    .ptr           (ptr),
    .dtc_code      (dtc_code),
    .coarse        (coarse),
    .fine_therm    (fine_therm),
    .fine_bin      (fine_bin),
    .fine_dither   (fine_dither),
    .lock          (lock),
    .balance_ok    (balance_ok),
    .corr_ok       (corr_ok),
    .dtc_gain      (dtc_gain),
    .dtc_offset1   (dtc_offset1),
    .dtc_offset2   (dtc_offset2),
    .dtc_offset3   (dtc_offset3),
    .fine_word     (fine_word)
  );

  // The bench's reset still holds the DCO and the divider, as the old core reset did.
  assign outputs = {lock, fine_dither, fine_bin, fine_therm, coarse, dtc_code, ptr, modulus, div_rstn && run,
                    dco_en && run};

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
