// Band step landing codes

module band_step_table #(
  parameter logic [9:0] MARGIN = 10'd32
) (
  input  logic [3:0] band,
  output logic [9:0] landing_up,
  output logic [9:0] landing_down
);

  logic [3:0] band_above;
  logic [3:0] band_below;

  // Equal-current code in band c after a step up from fine 63 of band c - 1
  // The ring core's band current is (3.2 + c) units and its fine span
  // 0.35 (4 + c) units, so the code is 63 (0.35 (c + 3) - 1) / (0.35 (c + 4)),
  // here with 4 fraction bits.
  function automatic logic [9:0] equal_up(input logic [3:0] target);
    case (target)
      4'd1:     return 10'd230;
      4'd2:     return 10'd360;
      4'd3:     return 10'd453;
      4'd4:     return 10'd522;
      4'd5:     return 10'd576;
      4'd6:     return 10'd619;
      4'd7:     return 10'd655;
      4'd8:     return 10'd684;
      4'd9:     return 10'd709;
      4'd10:    return 10'd730;
      4'd11:    return 10'd749;
      4'd12:    return 10'd765;
      4'd13:    return 10'd779;
      4'd14:    return 10'd792;
      default: return 10'd803;
    endcase
  endfunction

  // Equal-current code in band c after a step down from fine 0 of band c + 1,
  // 63 / (0.35 (c + 4))
  function automatic logic [9:0] equal_down(input logic [3:0] target);
    case (target)
      4'd0:     return 10'd720;
      4'd1:     return 10'd576;
      4'd2:     return 10'd480;
      4'd3:     return 10'd411;
      4'd4:     return 10'd360;
      4'd5:     return 10'd320;
      4'd6:     return 10'd288;
      4'd7:     return 10'd262;
      4'd8:     return 10'd240;
      4'd9:     return 10'd222;
      4'd10:    return 10'd206;
      4'd11:    return 10'd192;
      4'd12:    return 10'd180;
      4'd13:    return 10'd169;
      default: return 10'd160;
    endcase
  endfunction

  // Land MARGIN (two fine codes) below the equal current, so that a step
  // never raises the clock while clk_en is high.
  assign band_above   = band + 4'd1;
  assign band_below   = band - 4'd1;
  assign landing_up   = equal_up(band_above) - MARGIN;
  assign landing_down = equal_down(band_below) - MARGIN;

endmodule
