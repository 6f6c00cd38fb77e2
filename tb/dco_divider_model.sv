`timescale 1ps / 1fs

// Behavioural DCO and sub-integer divider for the settling run. The DCO is a phase integrator:
// its frequency comes from the tuning curve fitted at the corner and is held exactly between
// code changes, so no node toggles at 3 GHz. A feedback edge leaves when the phase since the
// last edge reaches the M half periods that the logic asked for, plus the divider's delay.
module dco_divider_model #(
    parameter real    F_CENTER_HZ    = 2.935e9,
    parameter real    FINE_CENTER    = 256.0,
    parameter real    KF1_HZ         = -58.0e3,
    parameter real    KF2_HZ         = 0.0,
    parameter integer COARSE_CENTER  = 32,
    parameter real    KC_HZ          = -12.0e6,
    parameter real    DIV_DELAY_PS   = 150.0,
    parameter real    FIRST_EDGE_PS  = 0.0
) (
    input  wire        dco_en,
    input  wire        div_rstn,
    input  wire        modulus,
    input  wire [1:0]  ptr,
    input  wire [5:0]  coarse,
    input  wire [30:0] fine_therm,
    input  wire [3:0]  fine_bin,
    input  wire [2:0]  fine_dither,
    output reg         fb
);

    real    freq_hz;
    integer fine_word;
    integer half_periods;   // M of the count under way

    real    phase;          // half periods since the last internal edge
    real    last_update_ps;
    integer pointer;        // phase that gave the last edge
    reg     armed;
    event   retime;

    function integer ones31(input [30:0] bits);
        integer i;
        begin
            ones31 = 0;
            for (i = 0; i < 31; i = i + 1)
                ones31 = ones31 + bits[i];
        end
    endfunction

    function real tuning(input integer coarse_code, input integer word);
        real offset;
        begin
            offset = word - FINE_CENTER;
            tuning = F_CENTER_HZ + KF1_HZ * offset + KF2_HZ * offset * offset
                     + KC_HZ * (coarse_code - COARSE_CENTER);
        end
    endfunction

    task integrate;
        begin
            phase = phase + 2.0 * freq_hz * ($realtime - last_update_ps) * 1.0e-12;
            last_update_ps = $realtime;
        end
    endtask

    initial begin
        fb = 1'b0;
        freq_hz = 0.0;
        fine_word = 0;
        half_periods = 0;
        phase = 0.0;
        last_update_ps = 0.0;
        pointer = 0;
        armed = 1'b0;
    end

    task retune;
        begin
            integrate;
            fine_word = 16 * ones31(fine_therm) + fine_bin + fine_dither[0] + fine_dither[1] + fine_dither[2];
            freq_hz = dco_en === 1'b1 ? tuning(coarse, fine_word) : 0.0;
            -> retime;
        end
    endtask

    // tuning word
    initial #0 retune;

    always @(dco_en or coarse or fine_therm or fine_bin or fine_dither)
        retune;

    // divider reset
    // The first count after reset is placed by FIRST_EDGE_PS: the phase is preset so that the
    // first internal edge falls there at the frequency in force, which sets the start phase error.
    always @(div_rstn) begin
        retune;
        if (!div_rstn) begin
            disable scheduler;
            fb <= 1'b0;
            armed = 1'b0;
            pointer = 0;
            phase = 0.0;
        end else begin
            half_periods = 4 * (modulus ? 15 : 14) + ptr - pointer;
            if (FIRST_EDGE_PS > $realtime && freq_hz > 0.0)
                phase = half_periods - 2.0 * freq_hz * (FIRST_EDGE_PS - DIV_DELAY_PS - $realtime) * 1.0e-12;
            pointer = ptr;
            armed = 1'b1;
        end
        -> retime;
    end

    // next feedback edge
    always begin : scheduler
        real wait_ps;
        if (!armed || freq_hz <= 0.0) begin
            @(retime);
        end else begin
            wait_ps = (half_periods - phase) / (2.0 * freq_hz) * 1.0e12;
            if (wait_ps < 0.0)
                wait_ps = 0.0;
            fork : pending
                begin
                    #(wait_ps);
                    integrate;
                    phase = phase - half_periods;
                    armed = 1'b0;
                    fb <= #(DIV_DELAY_PS) 1'b1;
                    disable pending;
                end
                begin
                    @(retime);
                    disable pending;
                end
            join
        end
    end

    // count for the next edge and fb fall
    // The logic registers modulus and pointer on the rising edge of fb, so they are read a
    // picosecond later. fb is held high for half the count, as the phase selector holds it
    // until the middle of the next count.
    always @(posedge fb) begin
        #1.0;
        if (div_rstn) begin
            integrate;
            half_periods = 4 * (modulus ? 15 : 14) + ptr - pointer;
            pointer = ptr;
            armed = 1'b1;
            -> retime;
            if (freq_hz > 0.0)
                #(0.25 * half_periods / freq_hz * 1.0e12 - 1.0);
            fb <= 1'b0;
        end
    end

endmodule
