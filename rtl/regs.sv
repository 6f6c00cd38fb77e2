// APB register block on pclk, with the control image handed to the reference domain as one word.
// A write updates the APB-side registers, and the whole image is copied into a transfer register that holds
// still while a toggle crosses to the inverted reference, where it is loaded at once and acknowledged. A
// channel word outside 57.0 to 60.0 is refused, and an accepted one starts a sequential divider for
// 1 / (I + F), so the channel is handed over only with its own reciprocal.
module regs (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  input  logic        clk_ref,
  input  logic        rstn,

  output logic        control_load,
  output logic        channel_load,
  output logic        enable,
  output logic        lms_enable,
  output logic        gain_hold,
  output logic [3:0]  lms_mu,
  output logic [5:0]  channel_int,
  output logic [19:0] channel_frac,
  output logic [17:0] channel_recip,
  output logic [23:0] kp_high,
  output logic [23:0] ki_high,
  output logic [23:0] kp_normal,
  output logic [23:0] ki_normal,
  output logic [17:0] gain_preset,
  output logic [9:0]  dtc_pedestal,

  input  logic        lock,
  input  logic        cal_fail,
  input  logic        balance_ok,
  input  logic        corr_ok,
  input  logic [3:0]  state,
  input  logic [5:0]  band,
  input  logic [17:0] dtc_gain
);

  // addresses
  localparam logic [7:0] ADDR_CONTROL     = 8'h00;
  localparam logic [7:0] ADDR_CHANNEL     = 8'h04;
  localparam logic [7:0] ADDR_KP_HIGH     = 8'h08;
  localparam logic [7:0] ADDR_KI_HIGH     = 8'h0C;
  localparam logic [7:0] ADDR_KP_NORMAL   = 8'h10;
  localparam logic [7:0] ADDR_KI_NORMAL   = 8'h14;
  localparam logic [7:0] ADDR_GAIN_PRESET = 8'h18;
  localparam logic [7:0] ADDR_PEDESTAL    = 8'h1C;
  localparam logic [7:0] ADDR_STATUS      = 8'h20;
  localparam logic [7:0] ADDR_GAIN        = 8'h24;

  // reset values
  localparam logic [6:0]  RESET_CONTROL   = {4'd3, 3'b000};
  localparam logic [25:0] RESET_CHANNEL   = {6'd58, 20'd0};
  localparam logic [17:0] RESET_RECIP     = 18'd144631;
  localparam logic [23:0] RESET_KP_HIGH   = 24'd589824;
  localparam logic [23:0] RESET_KI_HIGH   = 24'd4096;
  localparam logic [23:0] RESET_KP_NORMAL = 24'd16384;
  localparam logic [23:0] RESET_KI_NORMAL = 24'd256;
  localparam logic [17:0] RESET_GAIN      = 18'd160000;
  localparam logic [9:0]  RESET_PEDESTAL  = 10'd53;

  // 2N limits in units of 2^-20
  localparam logic [25:0] CHANNEL_LOW  = {6'd57, 20'd0};
  localparam logic [25:0] CHANNEL_HIGH = {6'd60, 20'd0};

  localparam int IMAGE_BITS = 176;
  localparam int STATUS_BITS = 32;

  // APB side
  logic [6:0]  control_reg;
  logic [25:0] channel_reg;
  logic [17:0] recip_reg;
  logic [23:0] kp_high_reg;
  logic [23:0] ki_high_reg;
  logic [23:0] kp_normal_reg;
  logic [23:0] ki_normal_reg;
  logic [17:0] gain_preset_reg;
  logic [9:0]  pedestal_reg;
  logic        channel_error;
  logic        channel_written;
  logic        image_dirty;

  logic        write_access;
  logic        channel_in_range;

  logic        unused_bits;

  assign pready       = 1'b1;
  assign unused_bits  = ^pwdata[31:26];
  assign write_access = psel && penable && pwrite;
  assign channel_in_range = (pwdata[25:0] >= CHANNEL_LOW) && (pwdata[25:0] <= CHANNEL_HIGH);

  // reciprocal divider
  logic        divide_busy;
  logic [4:0]  divide_step;
  logic [25:0] remainder;
  logic [17:0] quotient;
  logic [26:0] remainder_shifted;

  assign remainder_shifted = {remainder, 1'b0};

  // handshake, APB side
  logic [IMAGE_BITS-1:0] transfer_image;
  logic [IMAGE_BITS-1:0] image;
  logic        request;
  logic [1:0]  acknowledge_sync;
  logic        transfer_pending;

  assign transfer_pending = (request != acknowledge_sync[1]);

  assign image = {channel_written, control_reg, channel_reg, recip_reg, kp_high_reg, ki_high_reg, kp_normal_reg,
                  ki_normal_reg, gain_preset_reg, pedestal_reg};

  // reference side of both handshakes
  logic [1:0]  request_sync;
  logic        acknowledge;
  logic [IMAGE_BITS-1:0] active_image;
  logic        status_request;
  logic [1:0]  status_acknowledge_sync;

  // status snapshot, APB side
  logic [STATUS_BITS-1:0] status_snapshot;
  logic [STATUS_BITS-1:0] status_image;
  logic [1:0]  status_request_sync;
  logic        status_acknowledge;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      control_reg     <= RESET_CONTROL;
      channel_reg     <= RESET_CHANNEL;
      recip_reg       <= RESET_RECIP;
      kp_high_reg     <= RESET_KP_HIGH;
      ki_high_reg     <= RESET_KI_HIGH;
      kp_normal_reg   <= RESET_KP_NORMAL;
      ki_normal_reg   <= RESET_KI_NORMAL;
      gain_preset_reg <= RESET_GAIN;
      pedestal_reg    <= RESET_PEDESTAL;
      channel_error   <= 1'b0;
      channel_written <= 1'b0;
      image_dirty     <= 1'b0;
      divide_busy     <= 1'b0;
      divide_step     <= 5'd0;
      remainder       <= 26'd0;
      quotient        <= 18'd0;
      transfer_image  <= {1'b0, RESET_CONTROL, RESET_CHANNEL, RESET_RECIP, RESET_KP_HIGH, RESET_KI_HIGH,
                          RESET_KP_NORMAL, RESET_KI_NORMAL, RESET_GAIN, RESET_PEDESTAL};
      request         <= 1'b0;
      acknowledge_sync <= 2'b00;
      status_request_sync <= 2'b00;
      status_acknowledge  <= 1'b0;
      status_snapshot <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};

      // Launch a transfer of the whole image. It comes before the writes, so a write in the same cycle
      // marks the image dirty again.
      if (image_dirty && !transfer_pending && !divide_busy && !(write_access && paddr == ADDR_CHANNEL)) begin
        transfer_image  <= image;
        request         <= !request;
        image_dirty     <= 1'b0;
        channel_written <= 1'b0;
      end

      // register writes
      if (write_access) begin
        case (paddr)
          ADDR_CONTROL:     control_reg     <= pwdata[6:0];
          ADDR_KP_HIGH:     kp_high_reg     <= pwdata[23:0];
          ADDR_KI_HIGH:     ki_high_reg     <= pwdata[23:0];
          ADDR_KP_NORMAL:   kp_normal_reg   <= pwdata[23:0];
          ADDR_KI_NORMAL:   ki_normal_reg   <= pwdata[23:0];
          ADDR_GAIN_PRESET: gain_preset_reg <= pwdata[17:0];
          ADDR_PEDESTAL:    pedestal_reg    <= pwdata[9:0];
          default: ;
        endcase
        if (paddr != ADDR_CHANNEL && paddr != ADDR_STATUS && paddr != ADDR_GAIN)
          image_dirty <= 1'b1;
      end

      // Channel write: refused out of range, else the divider runs before the image is marked dirty.
      // A second channel write while the divider runs restarts it on the new word.
      if (write_access && paddr == ADDR_CHANNEL) begin
        if (channel_in_range) begin
          channel_reg   <= pwdata[25:0];
          channel_error <= 1'b0;
          divide_busy   <= 1'b1;
          divide_step   <= 5'd0;
          remainder     <= 26'd1 << 25;
          quotient      <= 18'd0;
        end else begin
          channel_error <= 1'b1;
        end
      end else if (divide_busy) begin
        if (remainder_shifted >= {1'b0, channel_reg}) begin
          remainder <= 26'(remainder_shifted - {1'b0, channel_reg});
          quotient  <= {quotient[16:0], 1'b1};
        end else begin
          remainder <= remainder_shifted[25:0];
          quotient  <= {quotient[16:0], 1'b0};
        end
        divide_step <= divide_step + 5'd1;
        if (divide_step == 5'd18)
          divide_busy <= 1'b0;
      end

      // reciprocal rounded to 2^-23, then the image is ready
      if (divide_busy && divide_step == 5'd18) begin
        recip_reg       <= 18'((({quotient[17:0], remainder_shifted >= {1'b0, channel_reg}}) + 19'd1) >> 1);
        channel_written <= 1'b1;
        image_dirty     <= 1'b1;
      end

      // status snapshot from the reference domain
      status_request_sync <= {status_request_sync[0], status_request};
      if (status_request_sync[1] != status_acknowledge) begin
        status_snapshot    <= status_image;
        status_acknowledge <= status_request_sync[1];
      end
    end
  end

  // read data
  logic [5:0]  status_band;
  logic [3:0]  status_state;
  logic [17:0] status_gain;
  logic [3:0]  status_flags;

  assign {status_band, status_state, status_gain, status_flags} = status_snapshot;

  always_comb begin
    case (paddr)
      ADDR_CONTROL:     prdata = {25'd0, control_reg};
      ADDR_CHANNEL:     prdata = {6'd0, channel_reg};
      ADDR_KP_HIGH:     prdata = {8'd0, kp_high_reg};
      ADDR_KI_HIGH:     prdata = {8'd0, ki_high_reg};
      ADDR_KP_NORMAL:   prdata = {8'd0, kp_normal_reg};
      ADDR_KI_NORMAL:   prdata = {8'd0, ki_normal_reg};
      ADDR_GAIN_PRESET: prdata = {14'd0, gain_preset_reg};
      ADDR_PEDESTAL:    prdata = {22'd0, pedestal_reg};
      ADDR_STATUS:      prdata = {10'd0, status_band, 4'd0, status_state, 2'd0,
                                  divide_busy || image_dirty || transfer_pending, channel_error, status_flags};
      ADDR_GAIN:        prdata = {14'd0, status_gain};
      default:          prdata = 32'd0;
    endcase
  end

  // reference domain
  // Live status is sampled into status_image only while no snapshot is in flight, so the APB side copies
  // a word that holds still.
  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      request_sync  <= 2'b00;
      acknowledge   <= 1'b0;
      control_load  <= 1'b0;
      channel_load  <= 1'b0;
      active_image  <= {1'b0, RESET_CONTROL, RESET_CHANNEL, RESET_RECIP, RESET_KP_HIGH, RESET_KI_HIGH,
                        RESET_KP_NORMAL, RESET_KI_NORMAL, RESET_GAIN, RESET_PEDESTAL};
      status_request <= 1'b0;
      status_acknowledge_sync <= 2'b00;
      status_image  <= '0;
    end else begin
      request_sync <= {request_sync[0], request};
      control_load <= 1'b0;
      channel_load <= 1'b0;
      if (request_sync[1] != acknowledge) begin
        active_image <= transfer_image;
        acknowledge  <= request_sync[1];
        control_load <= 1'b1;
        channel_load <= transfer_image[IMAGE_BITS-1];
      end

      status_acknowledge_sync <= {status_acknowledge_sync[0], status_acknowledge};
      if (status_acknowledge_sync[1] == status_request) begin
        status_image   <= {band, state, dtc_gain, corr_ok, balance_ok, cal_fail, lock};
        status_request <= !status_request;
      end
    end
  end

  assign {enable, lms_enable, gain_hold} = {active_image[IMAGE_BITS-8], active_image[IMAGE_BITS-7],
                                            active_image[IMAGE_BITS-6]};
  assign lms_mu = active_image[IMAGE_BITS-2 -: 4];
  assign {channel_int, channel_frac, channel_recip, kp_high, ki_high, kp_normal, ki_normal, gain_preset,
          dtc_pedestal} = active_image[IMAGE_BITS-9:0];

endmodule
