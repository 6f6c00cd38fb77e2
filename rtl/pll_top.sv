// Loop core: divider control on fb, and loop filter, fine modulator, LMS and lock on the inverted reference.
// Every register resets to a constant. The presets load synchronously: preset_load on clk_ref's falling edge,
// gain_load likewise, and fb_preset_load on fb's rising edge. The gear is high until lock is asserted and
// normal after it, unless gear_mode fixes it.
module pll_top (
  input  logic        clk_ref,
  input  logic        fb,
  input  logic        early,
  input  logic        late,
  input  logic        rstn,

  input  logic [5:0]  channel_int,
  input  logic [19:0] channel_frac,
  input  logic [17:0] channel_recip,
  input  logic [9:0]  dtc_pedestal,
  input  logic [5:0]  coarse_code,
  input  logic [23:0] kp_high,
  input  logic [23:0] ki_high,
  input  logic [23:0] kp_normal,
  input  logic [23:0] ki_normal,
  input  logic [24:0] fine_preset,
  input  logic        preset_load,
  input  logic [19:0] acc_preset,
  input  logic [1:0]  ptr_preset,
  input  logic        fb_preset_load,
  input  logic [17:0] gain_preset,
  input  logic        gain_load,
  input  logic        freeze,
  input  logic [1:0]  gear_mode,
  input  logic        lms_enable,
  input  logic        lms_calibrating,
  input  logic [3:0]  lms_mu,

  output logic        dco_en,
  output logic        div_rstn,
  output logic        modulus,
  output logic [1:0]  ptr,
  output logic [9:0]  dtc_code,
  output logic [5:0]  coarse,
  output logic [30:0] fine_therm,
  output logic [3:0]  fine_bin,
  output logic [2:0]  fine_dither,
  output logic        lock,
  output logic        balance_ok,
  output logic        corr_ok,
  output logic [17:0] dtc_gain,
  output logic [7:0]  dtc_offset1,
  output logic [7:0]  dtc_offset2,
  output logic [7:0]  dtc_offset3,
  output logic [24:0] fine_word
);

  logic        gear_high;
  logic        frac_zero;
  logic [24:0] fine_word_next;
  logic [35:0] gain_product;
  logic [18:0] gain_half;
  logic [13:0] edge_residue;
  logic [1:0]  edge_phase;

  assign dco_en    = rstn;
  assign div_rstn  = rstn;
  assign coarse    = coarse_code;
  assign frac_zero = (channel_frac == 20'd0);

  // gear_mode[1] fixes the gear, gear_mode[0] then picks the high one
  assign gear_high = gear_mode[1] ? gear_mode[0] : !lock;

  // gain per half period, G / (I + F) with 8 fraction bits, registered next to G
  assign gain_product = dtc_gain * channel_recip;

  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn)
      gain_half <= 19'd0;
    else
      gain_half <= 19'(gain_product >> 17);
  end

  frac_accumulator u_frac_accumulator (
    .fb            (fb),
    .rstn          (rstn),
    .channel_int   (channel_int),
    .channel_frac  (channel_frac),
    .gain_half     (gain_half),
    .dtc_pedestal  (dtc_pedestal),
    .dtc_offset1   (dtc_offset1),
    .dtc_offset2   (dtc_offset2),
    .dtc_offset3   (dtc_offset3),
    .acc_preset    (acc_preset),
    .ptr_preset    (ptr_preset),
    .fb_preset_load(fb_preset_load),
    .modulus       (modulus),
    .ptr           (ptr),
    .dtc_code      (dtc_code),
    .edge_residue  (edge_residue),
    .edge_phase    (edge_phase)
  );

  loop_filter u_loop_filter (
    .clk_ref       (clk_ref),
    .rstn          (rstn),
    .early         (early),
    .late          (late),
    .gear_high     (gear_high),
    .kp_high       (kp_high),
    .ki_high       (ki_high),
    .kp_normal     (kp_normal),
    .ki_normal     (ki_normal),
    .freeze        (freeze),
    .fine_preset   (fine_preset),
    .preset_load   (preset_load),
    .fine_word     (fine_word),
    .fine_word_next(fine_word_next)
  );

  fine_sdm u_fine_sdm (
    .clk_ref        (clk_ref),
    .rstn           (rstn),
    .freeze         (freeze),
    .fine_word      (fine_word_next),
    .fine_preset_int(fine_preset[24:16]),
    .preset_load    (preset_load),
    .fine_therm     (fine_therm),
    .fine_bin       (fine_bin),
    .fine_dither    (fine_dither)
  );

  lms_dtc u_lms_dtc (
    .clk_ref     (clk_ref),
    .rstn        (rstn),
    .lms_enable  (lms_enable),
    .calibrating (lms_calibrating),
    .balance_ok  (balance_ok),
    .lms_mu      (lms_mu),
    .gain_load   (gain_load),
    .gain_preset (gain_preset),
    .early       (early),
    .late        (late),
    .edge_residue(edge_residue),
    .edge_phase  (edge_phase),
    .channel_frac(channel_frac),
    .dtc_gain    (dtc_gain),
    .dtc_offset1 (dtc_offset1),
    .dtc_offset2 (dtc_offset2),
    .dtc_offset3 (dtc_offset3)
  );

  lock_detect u_lock_detect (
    .clk_ref     (clk_ref),
    .rstn        (rstn),
    .preset_load (preset_load),
    .early       (early),
    .late        (late),
    .edge_residue(edge_residue),
    .frac_zero   (frac_zero),
    .fine_word   (fine_word),
    .lock        (lock),
    .balance_ok  (balance_ok),
    .corr_ok     (corr_ok)
  );

endmodule
