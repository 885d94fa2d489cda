// Integrator gain schedule

module gain_schedule (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              restart,
  input  logic              arm,
  input  logic              settled,
  input  logic              error_valid,
  input  logic signed [6:0] sum,
  input  logic              pass,
  input  logic [5:0]        ratio,
  input  logic [2:0]        acquire_shift,
  input  logic [2:0]        middle_shift,
  input  logic [2:0]        track_shift,
  input  logic [3:0]        threshold,
  output logic [7:0]        gain,
  output logic [1:0]        level,
  output logic              tracking
);

  localparam logic [1:0] ACQUIRE = 2'd0;
  localparam logic [1:0] MIDDLE  = 2'd1;
  localparam logic [1:0] TRACK   = 2'd2;

  logic [1:0]  level_next;
  logic        approaching;
  logic [5:0]  approach_count;
  logic        approach_over;
  logic        slew_allowed;
  logic        track_allowed;
  logic [6:0]  magnitude;
  logic [8:0]  reciprocal;
  logic [2:0]  shift;
  logic [15:0] scaled;

  // Look up 4096/N, so that Ki = 2^shift/N with 4 fraction bits
  always_comb
    case (ratio)
      6'd16:   reciprocal = 9'd256;
      6'd17:   reciprocal = 9'd241;
      6'd18:   reciprocal = 9'd228;
      6'd19:   reciprocal = 9'd216;
      6'd20:   reciprocal = 9'd205;
      6'd21:   reciprocal = 9'd195;
      6'd22:   reciprocal = 9'd186;
      6'd23:   reciprocal = 9'd178;
      6'd24:   reciprocal = 9'd171;
      6'd25:   reciprocal = 9'd164;
      6'd26:   reciprocal = 9'd158;
      6'd27:   reciprocal = 9'd152;
      6'd28:   reciprocal = 9'd146;
      6'd29:   reciprocal = 9'd141;
      6'd30:   reciprocal = 9'd137;
      6'd31:   reciprocal = 9'd132;
      default: reciprocal = 9'd128;
    endcase

  // Choose the level from the sum of the errors since the last restart
  assign magnitude = sum < 0 ? 7'(-sum) : 7'(sum);

  always_comb
    if (!error_valid)
      level_next = level;
    else if (magnitude >= 7'(threshold) && slew_allowed)
      level_next = ACQUIRE;
    else if ((track_allowed || level == TRACK) && magnitude <= 7'd1)
      level_next = TRACK;
    else
      level_next = MIDDLE;

  always_comb
    case (level_next)
      ACQUIRE: shift = acquire_shift;
      TRACK:   shift = track_shift;
      default: shift = middle_shift;
    endcase

  assign scaled = (16'(reciprocal) << shift) + 16'd128;
  assign gain   = 8'(scaled >> 8);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      level <= MIDDLE;
    else if (clear || restart)
      level <= MIDDLE;
    else
      level <= level_next;

  // Keep the loop off acquisition while clk_en is high. A supply step in
  // lock would otherwise be pulled back with the acquisition overshoot, about
  // 1.6% above target at N = 16.
  assign slew_allowed = !settled;

  // After a relock load or the end of a search, hold the intermediate gain
  // for the first 47 errors. The lock test passes with the code up to about one fine
  // code off target, and the tracking gain takes some 50 cycles to move one
  // fine code, which left relocks onto stale codes 0.5% off for 2 us.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      approaching    <= 1'b0;
      approach_count <= '0;
    end else if (clear) begin
      approaching    <= 1'b0;
      approach_count <= '0;
    end else if (arm) begin
      approaching    <= 1'b1;
      approach_count <= '0;
    end else if (error_valid && approaching) begin
      if (level_next == TRACK)
        approaching <= 1'b0;
      if (!approach_over)
        approach_count <= approach_count + 1'b1;
    end

  assign approach_over = approach_count == 6'd47;
  assign track_allowed = pass && (!approaching || approach_over);
  assign tracking      = level == TRACK;

endmodule
