// Product digital top: register block, sequencer, band search and the loop core.
// The channel, its reciprocal and the pedestal reach the fb domain only through the active copy below, which
// the sequencer loads while the divider is held in reset, so no fb edge can see a word half changed. The first
// fb edge after the divider restarts is the preset edge, which starts the accumulator afresh on that channel.
module pll_digital (
  input  logic        clk_ref,
  input  logic        rstn,
  input  logic        fb,
  input  logic        early,
  input  logic        late,
  input  logic [10:0] window_count,

  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  output logic        bias_en,
  output logic        dco_en,
  output logic        bypass,
  output logic        div_rstn,
  output logic        window_en,
  output logic        modulus,
  output logic [1:0]  ptr,
  output logic [9:0]  dtc_code,
  output logic [5:0]  coarse,
  output logic [30:0] fine_therm,
  output logic [3:0]  fine_bin,
  output logic [2:0]  fine_dither,
  output logic        lock
);

  // reference-domain reset, released on the inverted reference
  logic [1:0] reset_sync;
  logic       ref_rstn;

  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ref_rstn = reset_sync[1];

  // register block
  logic        control_load;
  logic        channel_load;
  logic        enable;
  logic        lms_request;
  logic        gain_hold;
  logic [3:0]  lms_mu;
  logic [5:0]  channel_int;
  logic [19:0] channel_frac;
  logic [17:0] channel_recip;
  logic [23:0] kp_high;
  logic [23:0] ki_high;
  logic [23:0] kp_normal;
  logic [23:0] ki_normal;
  logic [17:0] gain_preset;
  logic [9:0]  dtc_pedestal;
  logic        cal_fail;
  logic [3:0]  state;

  // loop core status
  logic        loop_lock;
  logic        balance_ok;
  logic        corr_ok;
  logic [17:0] dtc_gain;
  logic [24:0] fine_word;

  regs u_regs (
    .pclk         (pclk),
    .presetn      (presetn),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .clk_ref      (clk_ref),
    .rstn         (ref_rstn),
    .control_load (control_load),
    .channel_load (channel_load),
    .enable       (enable),
    .lms_enable   (lms_request),
    .gain_hold    (gain_hold),
    .lms_mu       (lms_mu),
    .channel_int  (channel_int),
    .channel_frac (channel_frac),
    .channel_recip(channel_recip),
    .kp_high      (kp_high),
    .ki_high      (ki_high),
    .kp_normal    (kp_normal),
    .ki_normal    (ki_normal),
    .gain_preset  (gain_preset),
    .dtc_pedestal (dtc_pedestal),
    .lock         (lock),
    .cal_fail     (cal_fail),
    .balance_ok   (balance_ok),
    .corr_ok      (corr_ok),
    .state        (state),
    .band         (coarse),
    .dtc_gain     (dtc_gain)
  );

  // sequencer
  logic        fb_preset_load;
  logic        channel_apply;
  logic        start_band;
  logic        start_fine;
  logic        search_done;
  logic        freeze;
  logic        preset_load;
  logic        gain_load;
  logic [1:0]  gear_mode;
  logic        lms_enable;
  logic        lms_calibrating;

  sequencer u_sequencer (
    .clk_ref       (clk_ref),
    .rstn          (ref_rstn),
    .enable        (enable),
    .channel_load  (channel_load),
    .gain_hold     (gain_hold),
    .lms_request   (lms_request),
    .search_done   (search_done),
    .balance_ok    (balance_ok),
    .loop_lock     (loop_lock),
    .dtc_gain      (dtc_gain),
    .fine_word     (fine_word),
    .bias_en       (bias_en),
    .dco_en        (dco_en),
    .bypass        (bypass),
    .div_rstn      (div_rstn),
    .channel_apply (channel_apply),
    .start_band    (start_band),
    .start_fine    (start_fine),
    .freeze        (freeze),
    .preset_load   (preset_load),
    .gain_load     (gain_load),
    .gear_mode     (gear_mode),
    .lms_enable    (lms_enable),
    .lms_calibrating(lms_calibrating),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .state         (state)
  );

  // active channel for the loop core
  logic [5:0]  active_int;
  logic [19:0] active_frac;
  logic [17:0] active_recip;
  logic [9:0]  active_pedestal;

  always_ff @(negedge clk_ref or negedge ref_rstn) begin
    if (!ref_rstn) begin
      active_int      <= 6'd58;
      active_frac     <= 20'd0;
      active_recip    <= 18'd144631;
      active_pedestal <= 10'd53;
    end else if (channel_apply) begin
      active_int      <= channel_int;
      active_frac     <= channel_frac;
      active_recip    <= channel_recip;
      active_pedestal <= dtc_pedestal;
    end
  end

  // Preset edge: set while the divider is held, cleared by the first fb edge, which pll_top samples as set.
  // Its phase is the pointer that the selector holds from before the stop.
  always_ff @(posedge fb or negedge div_rstn) begin
    if (!div_rstn)
      fb_preset_load <= 1'b1;
    else
      fb_preset_load <= 1'b0;
  end

  // band and fine search
  logic [5:0]  search_coarse;
  logic [8:0]  search_fine;
  logic        search_busy;

  band_search u_band_search (
    .clk_ref     (clk_ref),
    .rstn        (ref_rstn),
    .start_band  (start_band),
    .start_fine  (start_fine),
    .channel_int (active_int),
    .channel_frac(active_frac),
    .window_count(window_count),
    .window_en   (window_en),
    .coarse      (search_coarse),
    .fine        (search_fine),
    .busy        (search_busy),
    .done        (search_done)
  );

  // loop core
  /* verilator lint_off UNUSEDSIGNAL */
  logic        core_dco_en;
  logic        core_div_rstn;
  logic [7:0]  dtc_offset1;
  logic [7:0]  dtc_offset2;
  logic [7:0]  dtc_offset3;
  logic        unused_status;
  /* verilator lint_on UNUSEDSIGNAL */

  assign unused_status = control_load ^ search_busy;

  pll_top u_pll_top (
    .clk_ref       (clk_ref),
    .fb            (fb),
    .early         (early),
    .late          (late),
    .rstn          (ref_rstn),
    .channel_int   (active_int),
    .channel_frac  (active_frac),
    .channel_recip (active_recip),
    .dtc_pedestal  (active_pedestal),
    .coarse_code   (search_coarse),
    .kp_high       (kp_high),
    .ki_high       (ki_high),
    .kp_normal     (kp_normal),
    .ki_normal     (ki_normal),
    .fine_preset   ({search_fine, 16'd0}),
    .preset_load   (preset_load),
    .acc_preset    (20'd0),
    .ptr_preset    (ptr),
    .fb_preset_load(fb_preset_load),
    .gain_preset   (gain_preset),
    .gain_load     (gain_load),
    .freeze        (freeze),
    .gear_mode     (gear_mode),
    .lms_enable    (lms_enable),
    .lms_calibrating(lms_calibrating),
    .lms_mu        (lms_mu),
    .dco_en        (core_dco_en),
    .div_rstn      (core_div_rstn),
    .modulus       (modulus),
    .ptr           (ptr),
    .dtc_code      (dtc_code),
    .coarse        (coarse),
    .fine_therm    (fine_therm),
    .fine_bin      (fine_bin),
    .fine_dither   (fine_dither),
    .lock          (loop_lock),
    .balance_ok    (balance_ok),
    .corr_ok       (corr_ok),
    .dtc_gain      (dtc_gain),
    .dtc_offset1   (dtc_offset1),
    .dtc_offset2   (dtc_offset2),
    .dtc_offset3   (dtc_offset3),
    .fine_word     (fine_word)
  );

endmodule
