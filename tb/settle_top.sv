`timescale 1ps / 1fs

// Logic and behavioural DCO with dividers for the settling run, as one d_cosim instance.
module settle_top #(
    parameter integer CHANNEL_INT   = 58,
    parameter integer CHANNEL_FRAC  = 734003,
    parameter integer DTC_GAIN      = 160000,
    parameter integer DTC_PEDESTAL  = 53,
    parameter integer COARSE_CODE   = 32,
    parameter integer FINE_PRESET   = 256 * 65536,
    parameter real    F_CENTER_HZ   = 2.935e9,
    parameter real    FINE_CENTER   = 256.0,
    parameter real    KF1_HZ        = -58.0e3,
    parameter real    KF2_HZ        = 0.0,
    parameter integer COARSE_CENTER = 32,
    parameter real    KC_HZ         = -12.0e6,
    parameter real    DIV_DELAY_PS  = 150.0,
    parameter real    FIRST_EDGE_PS = 0.0,
    parameter integer LMS_ENABLE    = 0,
    parameter integer LMS_MU        = 4,
    parameter         TRACE_FILE    = "settle_trace.txt"
) (
    input  wire [3:0]  din,
    output wire [11:0] dout
);

    wire        clk_ref = din[0];
    wire        early   = din[1];
    wire        late    = din[2];
    wire        rstn    = din[3];
    wire        fb;
    wire [59:32] logic_high;
    wire [31:0]  logic_low;
    wire [59:0]  logic_out = {logic_high, logic_low};

    wire        dco_en      = logic_out[0];
    wire        div_rstn    = logic_out[1];
    wire        modulus     = logic_out[2];
    wire [1:0]  ptr         = logic_out[4:3];
    wire [9:0]  dtc_code    = logic_out[14:5];
    wire [5:0]  coarse      = logic_out[20:15];
    wire [30:0] fine_therm  = logic_out[51:21];
    wire [3:0]  fine_bin    = logic_out[55:52];
    wire [2:0]  fine_dither = logic_out[58:56];
    wire        lock        = logic_out[59];

    assign dout = {lock, dtc_code, fb};

    // loop gains and the reciprocal stay at the wrapper's own values
    pll_top_cosim #(
        .CHANNEL_INT (CHANNEL_INT),
        .CHANNEL_FRAC(CHANNEL_FRAC),
        .DTC_GAIN    (DTC_GAIN),
        .DTC_PEDESTAL(DTC_PEDESTAL),
        .COARSE_CODE (COARSE_CODE),
        .FINE_PRESET (FINE_PRESET),
        .LMS_ENABLE  (LMS_ENABLE),
        .LMS_MU      (LMS_MU)
    ) u_logic (
        .din      ({rstn, late, early, fb, clk_ref}),
        .dout_high(logic_high),
        .dout_low (logic_low)
    );

    dco_divider_model #(
        .F_CENTER_HZ  (F_CENTER_HZ),
        .FINE_CENTER  (FINE_CENTER),
        .KF1_HZ       (KF1_HZ),
        .KF2_HZ       (KF2_HZ),
        .COARSE_CENTER(COARSE_CENTER),
        .KC_HZ        (KC_HZ),
        .DIV_DELAY_PS (DIV_DELAY_PS),
        .FIRST_EDGE_PS(FIRST_EDGE_PS)
    ) u_dco (
        .dco_en     (dco_en),
        .div_rstn   (div_rstn),
        .modulus    (modulus),
        .ptr        (ptr),
        .coarse     (coarse),
        .fine_therm (fine_therm),
        .fine_bin   (fine_bin),
        .fine_dither(fine_dither),
        .fb         (fb)
    );

    // feedback edge trace
    integer trace;

    initial trace = $fopen(TRACE_FILE, "w");

    always @(posedge fb)
        $fdisplay(trace, "%.3f %0d %.1f %0d %0d %0d", $realtime, u_dco.half_periods, u_dco.freq_hz,
                  u_dco.fine_word, dtc_code, lock);

    always @(negedge fb)
        $fflush(trace);

endmodule
