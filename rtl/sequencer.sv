// Start-up and relock sequencer on the inverted reference. After the bias and the DCO have started, every
// acquisition stops the divider, applies the channel, runs the band search and the fine frequency search,
// then releases the loop in the high gear until the detector balances and in the normal gear until lock,
// with the LMS running from the end of phase acquisition. A calibration that drives G to a clamp or never
// reaches lock within CAL_WINDOWS windows ends in FAILED with cal_fail set.
module sequencer #(
  parameter int BIAS_CYCLES         = 200,
  parameter int DCO_CYCLES          = 100,
  parameter int STOP_CYCLES         = 4,
  parameter int PHASE_SETTLE_CYCLES = 640,
  parameter int PHASE_MAX_CYCLES    = 6144,
  parameter int CAL_WINDOWS         = 160,
  parameter int RETRY_LIMIT         = 4,
  parameter int CAL_LOCK_WINDOWS    = 16,
  parameter logic [17:0] GAIN_LOW   = 18'd0,
  parameter logic [17:0] GAIN_HIGH  = 18'h3FFFF
) (
  input  logic        clk_ref,
  input  logic        rstn,

  input  logic        enable,
  input  logic        channel_load,
  input  logic        gain_hold,
  input  logic        lms_request,

  input  logic        search_done,

  input  logic        balance_ok,
  input  logic        loop_lock,
  input  logic [17:0] dtc_gain,
  input  logic [24:0] fine_word,

  output logic        bias_en,
  output logic        dco_en,
  output logic        bypass,
  output logic        div_rstn,
  output logic        channel_apply,
  output logic        start_band,
  output logic        start_fine,
  output logic        freeze,
  output logic        preset_load,
  output logic        gain_load,
  output logic [1:0]  gear_mode,
  output logic        lms_enable,
  output logic        lms_calibrating,
  output logic        lock,
  output logic        cal_fail,
  output logic [3:0]  state
);

  typedef enum logic [3:0] {
    OFF      = 4'd0,
    BIAS     = 4'd1,
    DCO      = 4'd2,
    RESTART  = 4'd3,
    BAND     = 4'd4,
    FREQ     = 4'd5,
    PHASE    = 4'd6,
    NORMAL   = 4'd7,
    LOCKED   = 4'd8,
    FAILED   = 4'd9
  } state_t;

  localparam logic [1:0] GEAR_NORMAL = 2'b10;
  localparam logic [1:0] GEAR_HIGH   = 2'b11;

  state_t      current;
  logic [15:0] timer;
  logic [7:0]  window_cycle;
  logic [7:0]  window_total;
  logic [2:0]  retries;
  logic [9:0]  balanced_cycles;
  logic        load_gain;
  logic        fine_at_end;
  logic        gain_at_clamp;
  logic        window_end;
  logic        lost_balance;
  logic        calibrating;
  logic        gain_settling;
  logic [4:0]  lock_windows;
  logic        lock_confirmed;

  assign fine_at_end   = (fine_word == 25'd0) || (fine_word == '1);
  assign gain_at_clamp = (dtc_gain <= GAIN_LOW) || (dtc_gain >= GAIN_HIGH);
  assign window_end    = (window_cycle == 8'd255);
  assign lost_balance  = window_end && (fine_at_end || (!balance_ok && !gain_settling));

  // G loaded from GAIN_PRESET can be far enough off that its residue sawtooth outruns the normal gear, and on a
  // channel whose residue moves slowly a window then can't balance. Until the first lock after the load, a lost
  // balance is put down to G, so NORMAL holds with the LMS running, and CAL_WINDOWS bounds the wait.
  assign gain_settling = calibrating && lms_request && (current == NORMAL);

  // On a channel whose residue repeats more slowly than a window, a few windows can pass the lock tests with G
  // still far off, and the next wrap of the residue breaks the balance. While calibrating, the flag must
  // therefore be seen at CAL_LOCK_WINDOWS window ends in a row, 4096 cycles, one residue period at 2^-12 from
  // an integer.
  assign lock_confirmed = !calibrating || (32'(lock_windows) >= CAL_LOCK_WINDOWS - 1);

  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      current         <= OFF;
      timer           <= 16'd0;
      window_cycle    <= 8'd0;
      window_total    <= 8'd0;
      lock_windows    <= 5'd0;
      retries         <= 3'd0;
      balanced_cycles <= 10'd0;
      load_gain       <= 1'b0;
      calibrating     <= 1'b0;
      cal_fail        <= 1'b0;
      channel_apply   <= 1'b0;
      start_band      <= 1'b0;
      start_fine      <= 1'b0;
      gain_load       <= 1'b0;
    end else begin
      channel_apply <= 1'b0;
      start_band    <= 1'b0;
      start_fine    <= 1'b0;
      gain_load     <= 1'b0;
      window_cycle  <= window_cycle + 8'd1;

      // timers
      if (timer != 16'd0)
        timer <= timer - 16'd1;
      if (!balance_ok || current != PHASE)
        balanced_cycles <= 10'd0;
      else if (balanced_cycles != 10'h3FF)
        balanced_cycles <= balanced_cycles + 10'd1;

      if (!enable) begin
        current     <= OFF;
        cal_fail    <= 1'b0;
        calibrating <= 1'b0;
      end else if (channel_load && current >= BAND) begin
        // a new channel restarts the acquisition and clears a failure
        current   <= RESTART;
        timer     <= 16'(STOP_CYCLES - 1);
        retries   <= 3'd0;
        cal_fail  <= 1'b0;
        load_gain <= !gain_hold;
      end else begin
        case (current)
          OFF: begin
            current <= BIAS;
            timer   <= 16'(BIAS_CYCLES - 1);
            retries <= 3'd0;
          end

          BIAS:
            if (timer == 16'd0) begin
              current <= DCO;
              timer   <= 16'(DCO_CYCLES - 1);
            end

          DCO:
            if (timer == 16'd0) begin
              current   <= RESTART;
              timer     <= 16'(STOP_CYCLES - 1);
              load_gain <= !gain_hold;
            end

          // Divider held in reset while the channel changes, so the fb domain sees no edge meanwhile. G is
          // loaded at start-up and on a new channel unless held, never on a relock, which keeps what the LMS
          // has learned.
          RESTART:
            if (timer == 16'd0) begin
              channel_apply <= 1'b1;
              gain_load     <= load_gain;
              calibrating   <= calibrating || load_gain;
              load_gain     <= 1'b0;
              start_band    <= 1'b1;
              current       <= BAND;
            end

          BAND:
            if (search_done) begin
              start_fine <= 1'b1;
              current    <= FREQ;
            end

          FREQ:
            if (search_done) begin
              current <= PHASE;
              timer   <= 16'(PHASE_MAX_CYCLES - 1);
            end

          // The high gear holds a small frequency error on its proportional path with the balance still in band,
          // so the balance must hold long enough for the integrator to take it over (time constant kp / ki,
          // 144 cycles with the reset gains) before the normal gear drops that path.
          PHASE:
            if (32'(balanced_cycles) >= PHASE_SETTLE_CYCLES && !fine_at_end) begin
              current      <= NORMAL;
              window_cycle <= 8'd0;
              window_total <= 8'd0;
              lock_windows <= 5'd0;
            end else if (timer == 16'd0) begin
              if (retries == 3'(RETRY_LIMIT - 1)) begin
                current  <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                current <= RESTART;
                timer   <= 16'(STOP_CYCLES - 1);
                retries <= retries + 3'd1;
              end
            end

          NORMAL, LOCKED: begin
            if (window_end && window_total != 8'hFF)
              window_total <= window_total + 8'd1;
            if (window_end)
              lock_windows <= !loop_lock ? 5'd0 : (lock_windows == 5'h1F) ? lock_windows : lock_windows + 5'd1;

            if (lost_balance) begin
              if (retries == 3'(RETRY_LIMIT - 1)) begin
                current  <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                current <= RESTART;
                timer   <= 16'(STOP_CYCLES - 1);
                retries <= retries + 3'd1;
              end
            end else if (window_end && lms_request && gain_at_clamp) begin
              current  <= FAILED;
              cal_fail <= 1'b1;
            end else if (current == NORMAL && loop_lock && window_total >= 8'd2 && lock_confirmed &&
                         (window_end || !calibrating)) begin
              // two windows, so the flag comes from a lock window spent wholly in the normal gear
              current     <= LOCKED;
              retries     <= 3'd0;
              calibrating <= 1'b0;
            end else if (current == NORMAL && window_end && 32'(window_total) + 1 >= CAL_WINDOWS) begin
              current  <= FAILED;
              cal_fail <= 1'b1;
            end else if (current == LOCKED && !loop_lock) begin
              // The flag dropped before this block's own window saw the balance go. Wait for lock again,
              // and lost_balance relocks at the window's end if the balance is still out.
              current      <= NORMAL;
              window_total <= 8'd0;
            end
          end

          FAILED: ;

          default: current <= OFF;
        endcase

        // A held G is taken as right, so it leaves calibration.
        if (gain_hold)
          calibrating <= 1'b0;
      end
    end
  end

  // The enables leave through flops, so a state change can't glitch an analog enable or the divider reset.
  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      bias_en  <= 1'b0;
      dco_en   <= 1'b0;
      bypass   <= 1'b0;
      div_rstn <= 1'b0;
    end else begin
      bias_en  <= (current != OFF) && enable;
      dco_en   <= (current != OFF) && (current != BIAS) && enable;
      bypass   <= (current == DCO) && enable;
      div_rstn <= (current >= PHASE) && enable;
    end
  end

  // loop controls from the state
  assign freeze         = (current < PHASE);
  assign preset_load    = (current < PHASE);
  assign gear_mode      = (current == PHASE) ? GEAR_HIGH : GEAR_NORMAL;
  assign lms_enable     = lms_request && (current == NORMAL || current == LOCKED);
  assign lms_calibrating = gain_settling;
  assign lock           = (current == LOCKED) && loop_lock;
  assign state          = current;

endmodule
