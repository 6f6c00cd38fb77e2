// Digital top of the loop: divider control on fb, loop filter, fine modulator and lock on the inverted reference.
// The gear is high until lock is asserted and normal after it, unless gear_mode fixes it. Reset loads every
// preset asynchronously, so a transistor run can start from the state that matches the counter's reset.
module pll_top (
  input  logic        clk_ref,
  input  logic        fb,
  input  logic        early,
  input  logic        late,
  input  logic        rstn,

  input  logic [5:0]  channel_int,
  input  logic [19:0] channel_frac,
  input  logic [17:0] channel_recip,
  input  logic [17:0] dtc_gain,
  input  logic [9:0]  dtc_pedestal,
  input  logic [7:0]  dtc_offset1,
  input  logic [7:0]  dtc_offset2,
  input  logic [7:0]  dtc_offset3,
  input  logic [5:0]  coarse_code,
  input  logic [23:0] kp_high,
  input  logic [23:0] ki_high,
  input  logic [23:0] kp_normal,
  input  logic [23:0] ki_normal,
  input  logic [24:0] fine_preset,
  input  logic [19:0] acc_preset,
  input  logic [1:0]  ptr_preset,
  input  logic        freeze,
  input  logic [1:0]  gear_mode,

  output logic        dco_en,
  output logic        div_rstn,
  output logic        modulus,
  output logic [1:0]  ptr,
  output logic [9:0]  dtc_code,
  output logic [5:0]  coarse,
  output logic [30:0] fine_therm,
  output logic [3:0]  fine_bin,
  output logic [2:0]  fine_dither,
  output logic        lock
);

  logic        gear_high;
  logic [24:0] fine_word;
  logic [24:0] fine_word_next;

  assign dco_en   = rstn;
  assign div_rstn = rstn;
  assign coarse   = coarse_code;

  // gear_mode[1] fixes the gear, gear_mode[0] then picks the high one
  assign gear_high = gear_mode[1] ? gear_mode[0] : !lock;

  frac_accumulator u_frac_accumulator (
    .fb           (fb),
    .rstn         (rstn),
    .channel_int  (channel_int),
    .channel_frac (channel_frac),
    .channel_recip(channel_recip),
    .dtc_gain     (dtc_gain),
    .dtc_pedestal (dtc_pedestal),
    .dtc_offset1  (dtc_offset1),
    .dtc_offset2  (dtc_offset2),
    .dtc_offset3  (dtc_offset3),
    .acc_preset   (acc_preset),
    .ptr_preset   (ptr_preset),
    .modulus      (modulus),
    .ptr          (ptr),
    .dtc_code     (dtc_code)
  );

  loop_filter u_loop_filter (
    .clk_ref    (clk_ref),
    .rstn       (rstn),
    .early      (early),
    .late       (late),
    .gear_high  (gear_high),
    .kp_high    (kp_high),
    .ki_high    (ki_high),
    .kp_normal  (kp_normal),
    .ki_normal  (ki_normal),
    .freeze     (freeze),
    .fine_preset(fine_preset),
    .fine_word  (fine_word),
    .fine_word_next(fine_word_next)
  );

  fine_sdm u_fine_sdm (
    .clk_ref    (clk_ref),
    .rstn       (rstn),
    .freeze     (freeze),
    .fine_word  (fine_word_next),
    .fine_preset_int(fine_preset[24:16]),
    .fine_therm (fine_therm),
    .fine_bin   (fine_bin),
    .fine_dither(fine_dither)
  );

  lock_detect u_lock_detect (
    .clk_ref  (clk_ref),
    .rstn     (rstn),
    .early    (early),
    .late     (late),
    .fine_word(fine_word),
    .lock     (lock)
  );

endmodule
