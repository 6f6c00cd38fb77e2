// Self-checking testbench of regs: APB access, channel range, reciprocal, whole-word handover and status.
`timescale 1ps / 1fs

module tb_regs;

  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        clk_ref = 1'b1;
  logic        rstn = 1'b1;
  logic        control_load;
  logic        channel_load;
  logic        enable;
  logic        lms_enable;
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
  logic        lock = 1'b0;
  logic        cal_fail = 1'b0;
  logic        balance_ok = 1'b0;
  logic        corr_ok = 1'b0;
  logic [3:0]  state = 4'd0;
  logic [5:0]  band = 6'd0;
  logic [17:0] dtc_gain = 18'd0;

  int passed = 0;
  int failed = 0;
  int channel_loads = 0;
  int torn_words = 0;
  int unexpected_words = 0;

  regs dut (.*);

  // 7.5 ns APB clock against the 10 ns reference, so the handshake sees every phase
  always #3750 pclk = !pclk;
  always #5000 clk_ref = !clk_ref;

  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  function automatic logic [17:0] recip_of(input logic [25:0] word);
    return 18'(((64'd1 << 44) / 64'(word) + 64'd1) >> 1);
  endfunction

  `include "apb_tasks.svh"

  task automatic wait_handover;
    logic [31:0] status;
    repeat (4) @(negedge clk_ref);
    do begin
      apb_read(8'h20, status);
    end while (status[5]);
    repeat (2) @(negedge clk_ref);
  endtask

  // every reference-domain channel word, with its reciprocal, as the loop sees it
  always @(posedge clk_ref) begin
    if (rstn) begin
      if (recip_of({channel_int, channel_frac}) != channel_recip)
        torn_words++;
      if (!({channel_int, channel_frac} == {6'd58, 20'd0} || {channel_int, channel_frac} == {6'd59, 20'd943718} ||
            {channel_int, channel_frac} == {6'd60, 20'd0} || {channel_int, channel_frac} == {6'd57, 20'd0} ||
            {channel_int, channel_frac} == {6'd58, 20'd734003} || {channel_int, channel_frac} == {6'd57, 20'd629146}))
        unexpected_words++;
      if (channel_load)
        channel_loads++;
    end
  end

  initial begin
    logic [31:0] value;
    int loads_before;

    #1000 presetn = 1'b0; rstn = 1'b0;
    #20000 presetn = 1'b1; rstn = 1'b1;
    #20000;

    // reset values
    apb_read(8'h00, value); check(value == 32'h18, $sformatf("CONTROL resets to %h", value));
    apb_read(8'h04, value); check(value == {6'd0, 6'd58, 20'd0}, $sformatf("CHANNEL resets to %h", value));
    apb_read(8'h08, value); check(value == 32'd589824, "KP_HIGH reset");
    apb_read(8'h0C, value); check(value == 32'd4096, "KI_HIGH reset");
    apb_read(8'h10, value); check(value == 32'd16384, "KP_NORMAL reset");
    apb_read(8'h14, value); check(value == 32'd256, "KI_NORMAL reset");
    apb_read(8'h18, value); check(value == 32'd160000, "GAIN_PRESET reset");
    apb_read(8'h1C, value); check(value == 32'd53, "PEDESTAL reset");
    check(channel_recip == recip_of({6'd58, 20'd0}), $sformatf("reset reciprocal %0d", channel_recip));
    check(!enable && kp_high == 24'd589824 && gain_preset == 18'd160000 && lms_mu == 4'd3 && dtc_pedestal == 10'd53,
          "reference-domain reset image");

    // control fields and gains reach the reference domain
    apb_write(8'h00, {25'd0, 4'd9, 3'b111});
    apb_write(8'h08, 32'd123456);
    apb_write(8'h0C, 32'd2048);
    apb_write(8'h10, 32'd8192);
    apb_write(8'h14, 32'd128);
    apb_write(8'h18, 32'd99999);
    apb_write(8'h1C, 32'd77);
    wait_handover;
    check(enable && lms_enable && gain_hold && lms_mu == 4'd9, "control fields handed over");
    check(kp_high == 24'd123456 && ki_high == 24'd2048 && kp_normal == 24'd8192 && ki_normal == 24'd128,
          "gains handed over");
    check(gain_preset == 18'd99999 && dtc_pedestal == 10'd77, "gain preset and pedestal handed over");
    apb_read(8'h00, value); check(value == {25'd0, 4'd9, 3'b111}, "CONTROL reads back");

    // accepted channels, each with its reciprocal
    loads_before = channel_loads;
    apb_write(8'h04, {6'd0, 6'd58, 20'd734003});
    wait_handover;
    check({channel_int, channel_frac} == {6'd58, 20'd734003}, "58.7 handed over");
    check(channel_recip == 18'd142906, $sformatf("reciprocal of 58.7 is %0d", channel_recip));
    check(channel_loads == loads_before + 1, "one channel load for one write");

    apb_write(8'h04, {6'd0, 6'd57, 20'd0});
    wait_handover;
    check({channel_int, channel_frac} == {6'd57, 20'd0}, "57.0 accepted");
    apb_write(8'h04, {6'd0, 6'd57, 20'd629146});
    wait_handover;
    check({channel_int, channel_frac} == {6'd57, 20'd629146}, "57.6 accepted");

    // a gain write alone hands over no channel load
    loads_before = channel_loads;
    apb_write(8'h08, 32'd589824);
    wait_handover;
    check(channel_loads == loads_before && kp_high == 24'd589824, "gain write without channel load");

    // 59.9 then 60.0 back to back, never seen as 60.9 or torn
    apb_write(8'h04, {6'd0, 6'd59, 20'd943718});
    apb_write(8'h04, {6'd0, 6'd60, 20'd0});
    wait_handover;
    check({channel_int, channel_frac} == {6'd60, 20'd0}, "60.0 after 59.9");
    check(channel_recip == recip_of({6'd60, 20'd0}), "reciprocal of 60.0");

    // refused: 60 + 2^-20 and 57 - 2^-20 change nothing and set the error flag
    loads_before = channel_loads;
    apb_write(8'h04, {6'd0, 6'd60, 20'd1});
    apb_read(8'h20, value);
    check(value[4], "channel error after 60 + 2^-20");
    apb_read(8'h04, value);
    check(value == {6'd0, 6'd60, 20'd0}, "refused word left CHANNEL alone");
    apb_write(8'h04, {6'd0, 6'd56, 20'hFFFFF});
    repeat (20) @(negedge clk_ref);
    check(channel_loads == loads_before && {channel_int, channel_frac} == {6'd60, 20'd0},
          "refused words reached the loop");
    check(channel_recip == recip_of({6'd60, 20'd0}), "refused word changed the reciprocal");
    apb_write(8'h04, {6'd0, 6'd58, 20'd0});
    wait_handover;
    apb_read(8'h20, value);
    check(!value[4] && {channel_int, channel_frac} == {6'd58, 20'd0}, "accepted write clears the error");

    // status snapshot and live G
    @(negedge clk_ref);
    lock = 1'b1; cal_fail = 1'b0; balance_ok = 1'b1; corr_ok = 1'b1;
    state = 4'd8; band = 6'd37; dtc_gain = 18'd171717;
    repeat (10) @(negedge clk_ref);
    apb_read(8'h20, value);
    check(value[3:0] == 4'b1101 && value[11:8] == 4'd8 && value[21:16] == 6'd37,
          $sformatf("STATUS reads %h", value));
    apb_read(8'h24, value);
    check(value == 32'd171717, $sformatf("GAIN reads %0d", value));

    check(torn_words == 0, $sformatf("%0d reference cycles with a reciprocal not of the channel", torn_words));
    check(unexpected_words == 0, $sformatf("%0d reference cycles with an unwritten channel", unexpected_words));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
