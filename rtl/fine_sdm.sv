// Second-order MASH 1-1 modulator on the fraction of the fine word, and the decode to the fine bank.
// The modulator output of -1 to +2 LSB is sent as 0 to 3 dither units, so the bank carries a fixed
// offset of one unit. It takes the loop filter's next word, so the bank changes on the same edge as the
// filter, and freeze holds every output. preset_load empties the modulator and puts the bank at the preset.
module fine_sdm (
  input  logic        clk_ref,
  input  logic        rstn,
  input  logic        freeze,
  input  logic [24:0] fine_word,
  input  logic [8:0]  fine_preset_int,
  input  logic        preset_load,
  output logic [30:0] fine_therm,
  output logic [3:0]  fine_bin,
  output logic [2:0]  fine_dither
);

  logic [15:0] acc1;
  logic [15:0] acc2;
  logic        carry2_last;
  logic [16:0] sum1;
  logic [16:0] sum2;
  logic [1:0]  units;
  logic [30:0] therm_new;
  logic [30:0] therm_preset;
  logic [2:0]  dither_new;

  // MASH 1-1, y = c1 + c2 - c2 delayed, offset by one unit
  assign sum1  = {1'b0, acc1} + {1'b0, fine_word[15:0]};
  assign sum2  = {1'b0, acc2} + {1'b0, sum1[15:0]};
  assign units = 2'd1 + {1'b0, sum1[16]} + {1'b0, sum2[16]} - {1'b0, carry2_last};

  assign dither_new = {units == 2'd3, units[1], units != 2'd0};

  // whole 16-LSB segments as a thermometer
  function automatic logic [30:0] thermometer(input logic [4:0] segments);
    for (int i = 0; i < 31; i++)
      thermometer[i] = (segments > 5'(i));
  endfunction

  assign therm_new    = thermometer(fine_word[24:20]);
  assign therm_preset = thermometer(fine_preset_int[8:4]);

  // reset: modulator empty, bank at the middle of its range like the loop filter
  always_ff @(negedge clk_ref or negedge rstn) begin
    if (!rstn) begin
      acc1        <= 16'd0;
      acc2        <= 16'd0;
      carry2_last <= 1'b0;
      fine_therm  <= 31'h0000_FFFF;
      fine_bin    <= 4'd0;
      fine_dither <= 3'b001;
    end else if (preset_load) begin
      acc1        <= 16'd0;
      acc2        <= 16'd0;
      carry2_last <= 1'b0;
      fine_therm  <= therm_preset;
      fine_bin    <= fine_preset_int[3:0];
      fine_dither <= 3'b001;
    end else if (!freeze) begin
      acc1        <= sum1[15:0];
      acc2        <= sum2[15:0];
      carry2_last <= sum2[16];
      fine_therm  <= therm_new;
      fine_bin    <= fine_word[19:16];
      fine_dither <= dither_new;
    end
  end

endmodule
