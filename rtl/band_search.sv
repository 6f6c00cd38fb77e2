// Coarse band search and fine frequency search from the windowed count of phase 0, on the inverted reference.
// Each measurement opens the analog window counter for 64 reference cycles, where one count is 3.125 MHz of
// DCO frequency and the target is 16 (I + F) counts. The coarse code is found by successive approximation with
// the fine word at mid range and then rounded to the nearer of its two neighbours, measured over longer windows.
// The fine search does the same on the upper bits of the fine word, and over a long window the 11-bit count wraps.
module band_search #(
  parameter int WINDOW_CYCLES     = 64,
  parameter int SETTLE_CYCLES     = 4,
  parameter int READ_CYCLES       = 3,
  parameter int FINE_LAST_BIT     = 3,
  parameter int FINE_WINDOW_SHIFT = 1
) (
  input  logic        clk_ref,
  input  logic        rstn,
  input  logic        start_band,
  input  logic        start_fine,
  input  logic [5:0]  channel_int,
  input  logic [19:0] channel_frac,
  input  logic [10:0] window_count,
  output logic        window_en,
  output logic [5:0]  coarse,
  output logic [8:0]  fine,
  output logic        busy,
  output logic        done
);

  localparam logic [8:0] FINE_MID = 9'd256;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    WINDOW,
    READ,
    DECIDE
  } phase_t;

  typedef enum logic [1:0] {
    COARSE_SEARCH,
    COARSE_LOWER,
    COARSE_UPPER,
    FINE_SEARCH
  } mode_t;

  phase_t      phase;
  mode_t       mode;
  logic [10:0] timer;
  logic [3:0]  bit_index;
  logic [5:0]  code;
  logic [8:0]  word;
  logic [10:0] count;
  logic [26:0] error_lower;
  logic [2:0]  window_shift;

  logic [25:0] target;
  logic [26:0] target_scaled;
  logic [26:0] count_error;
  logic        too_fast;
  logic [26:0] error_sum;
  logic        upper_nearer;

  // 2N in units of 2^-20, where 2^16 is one count of a 64-cycle window. The error is taken modulo the
  // counter's 2048, so a long window may wrap as long as the DCO is within 1024 counts of its target.
  assign target        = {channel_int, channel_frac};
  assign target_scaled = {1'b0, target} << window_shift;
  assign count_error   = {count, 16'd0} - target_scaled;
  assign too_fast      = !count_error[26];

  // The upper code is nearer when the two neighbours' errors, taken modulo the counter, sum above zero.
  assign error_sum     = error_lower + count_error;
  assign upper_nearer  = !error_sum[26] && (error_sum != 27'd0);

  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      phase        <= IDLE;
      mode         <= COARSE_SEARCH;
      timer        <= 11'd0;
      bit_index    <= 4'd0;
      code         <= 6'd0;
      word         <= FINE_MID;
      count        <= 11'd0;
      error_lower  <= 27'd0;
      window_shift <= 3'd0;
      coarse       <= 6'd32;
      fine         <= FINE_MID;
      window_en    <= 1'b0;
      done         <= 1'b0;
    end else begin
      done <= 1'b0;

      case (phase)
        IDLE: begin
          if (start_band) begin
            mode         <= COARSE_SEARCH;
            bit_index    <= 4'd5;
            code         <= 6'd0;
            coarse       <= 6'd32;
            fine         <= FINE_MID;
            window_shift <= 3'd0;
            timer        <= 11'(SETTLE_CYCLES - 1);
            phase        <= SETTLE;
          end else if (start_fine) begin
            mode         <= FINE_SEARCH;
            bit_index    <= 4'd8;
            word         <= 9'd0;
            fine         <= FINE_MID;
            window_shift <= 3'(FINE_WINDOW_SHIFT);
            timer        <= 11'(SETTLE_CYCLES - 1);
            phase        <= SETTLE;
          end
        end

        // settle, open the window for its length, then wait for the ripple count to finish
        SETTLE, WINDOW, READ: begin
          if (timer != 11'd0) begin
            timer <= timer - 11'd1;
          end else if (phase == SETTLE) begin
            window_en <= 1'b1;
            timer     <= 11'((WINDOW_CYCLES << window_shift) - 1);
            phase     <= WINDOW;
          end else if (phase == WINDOW) begin
            window_en <= 1'b0;
            timer     <= 11'(READ_CYCLES - 1);
            phase     <= READ;
          end else begin
            count <= window_count;
            phase <= DECIDE;
          end
        end

        DECIDE: begin
          timer <= 11'(SETTLE_CYCLES - 1);
          phase <= SETTLE;

          case (mode)
            // a larger code is a lower frequency, so a trial still too fast keeps its bit
            COARSE_SEARCH: begin
              if (too_fast)
                code <= coarse;
              if (bit_index == 4'd0) begin
                coarse       <= too_fast ? coarse : code;
                mode         <= COARSE_LOWER;
                window_shift <= 3'(FINE_WINDOW_SHIFT);
              end else begin
                coarse    <= (too_fast ? coarse : code) | (6'd1 << (bit_index - 4'd1));
                bit_index <= bit_index - 4'd1;
              end
            end

            COARSE_LOWER: begin
              error_lower <= count_error;
              if (coarse == 6'd63) begin
                phase <= IDLE;
                done  <= 1'b1;
              end else begin
                coarse <= coarse + 6'd1;
                mode   <= COARSE_UPPER;
              end
            end

            COARSE_UPPER: begin
              if (!upper_nearer)
                coarse <= coarse - 6'd1;
              phase <= IDLE;
              done  <= 1'b1;
            end

            // the fine search ends half a step above the last bit tried, in the middle of what is left
            FINE_SEARCH: begin
              if (too_fast)
                word <= fine;
              if (bit_index == 4'(FINE_LAST_BIT)) begin
                fine  <= (too_fast ? fine : word) | (9'd1 << (FINE_LAST_BIT - 1));
                phase <= IDLE;
                done  <= 1'b1;
              end else begin
                fine      <= (too_fast ? fine : word) | (9'd1 << (bit_index - 4'd1));
                bit_index <= bit_index - 4'd1;
              end
            end
          endcase
        end

        default: phase <= IDLE;
      endcase
    end
  end

  assign busy = (phase != IDLE);

endmodule
