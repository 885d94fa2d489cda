// Band step landing codes

module band_step_table (
  input  logic [3:0] band,
  output logic [9:0] landing_up,
  output logic [9:0] landing_down
);

  // Land two fine codes below the equal current, so that a step never raises
  // the clock while clk_en is high.
  localparam logic [9:0] MARGIN = 10'd32;

  logic [3:0] band_above;
  logic [3:0] band_below;

  // Equal-current code in band c after a step up from fine 63 of band c - 1
  // The ring core's band current is (3.2 + c) units and its fine span
  // 0.4345 (3 + c) units, so the code is 63 (0.4345 (c + 2) - 1) / (0.4345 (c + 3)),
  // here with 4 fraction bits.
  function automatic logic [9:0] equal_up(input logic [3:0] target);
    case (target)
      4'd1:     return 10'd176;
      4'd2:     return 10'd342;
      4'd3:     return 10'd453;
      4'd4:     return 10'd533;
      4'd5:     return 10'd592;
      4'd6:     return 10'd638;
      4'd7:     return 10'd675;
      4'd8:     return 10'd705;
      4'd9:     return 10'd731;
      4'd10:    return 10'd752;
      4'd11:    return 10'd770;
      4'd12:    return 10'd786;
      4'd13:    return 10'd800;
      4'd14:    return 10'd812;
      default: return 10'd823;
    endcase
  endfunction

  // Equal-current code in band c after a step down from fine 0 of band c + 1,
  // 63 / (0.4345 (c + 3))
  function automatic logic [9:0] equal_down(input logic [3:0] target);
    case (target)
      4'd0:     return 10'd773;
      4'd1:     return 10'd580;
      4'd2:     return 10'd464;
      4'd3:     return 10'd387;
      4'd4:     return 10'd331;
      4'd5:     return 10'd290;
      4'd6:     return 10'd258;
      4'd7:     return 10'd232;
      4'd8:     return 10'd211;
      4'd9:     return 10'd193;
      4'd10:    return 10'd178;
      4'd11:    return 10'd166;
      4'd12:    return 10'd155;
      4'd13:    return 10'd145;
      default: return 10'd136;
    endcase
  endfunction

  assign band_above   = band + 4'd1;
  assign band_below   = band - 4'd1;
  assign landing_up   = equal_up(band_above) - MARGIN;
  assign landing_down = equal_down(band_below) - MARGIN;

endmodule
