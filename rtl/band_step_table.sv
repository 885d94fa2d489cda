// Band step landing codes

module band_step_table (
  input  logic [3:0] band,
  output logic [9:0] landing_up,
  output logic [9:0] landing_down
);

  // Land two fine codes below the equal current, so that a step never raises
  // the clock while clk_en is high.
  localparam logic [9:0] MARGIN = 10'd32;
  localparam logic [9:0] TOP    = 10'd1008;

  logic [3:0] band_above;
  logic [3:0] band_below;
  logic [9:0] span_above;
  logic [9:0] span_below;
  logic [9:0] step_up;

  // Fine codes spanned by one band unit in each band, 4 fraction bits
  function automatic logic [9:0] unit_span(input logic [3:0] index);
    case (index)
      4'd0:    return 10'd766;
      4'd1:    return 10'd564;
      4'd2:    return 10'd447;
      4'd3:    return 10'd370;
      4'd4:    return 10'd315;
      4'd5:    return 10'd275;
      4'd6:    return 10'd244;
      4'd7:    return 10'd219;
      4'd8:    return 10'd199;
      4'd9:    return 10'd182;
      4'd10:   return 10'd168;
      4'd11:   return 10'd155;
      4'd12:   return 10'd145;
      4'd13:   return 10'd136;
      4'd14:   return 10'd128;
      default: return 10'd120;
    endcase
  endfunction

  assign band_above = band + 4'd1;
  assign band_below = band - 4'd1;
  assign span_above = unit_span(band_above);
  assign span_below = unit_span(band_below);

  // Scale by 1 + s (1.469) for a step up, where the whole fine span is moved
  assign step_up      = span_above + (span_above >> 1) - (span_above >> 5);
  assign landing_up   = TOP - step_up - MARGIN;
  assign landing_down = span_below - MARGIN;

endmodule
