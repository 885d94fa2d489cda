// Integrator gain schedule

module gain_schedule (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              restart,
  input  logic              cap,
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
  logic        capped;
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
    else if (magnitude >= 7'(threshold) && !capped)
      level_next = ACQUIRE;
    else if ((pass || level == TRACK) && magnitude <= 7'd1)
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

  // Hold the gain below acquisition after a band step until the lock test
  // passes again, because the acquisition overshoot would carry the clock
  // above the target that the step approaches from below.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      capped <= 1'b0;
    else if (cap)
      capped <= 1'b1;
    else if (clear || restart || (error_valid && pass))
      capped <= 1'b0;

  assign tracking = level == TRACK;

endmodule
