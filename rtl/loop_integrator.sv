// Loop integrator

module loop_integrator #(
  parameter int ERROR_WIDTH = 10
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          run,
  input  logic                          load,
  input  logic [9:0]                    load_value,
  input  logic                          restart,
  input  logic                          freeze,
  input  logic                          cap_enable,
  input  logic [9:0]                    cap_value,
  input  logic signed [ERROR_WIDTH-1:0] error,
  input  logic                          error_valid,
  input  logic [7:0]                    gain,
  output logic [5:0]                    fine,
  output logic [9:0]                    accumulator_value
);

  localparam int SUM_WIDTH = ERROR_WIDTH + 10;
  localparam logic signed [SUM_WIDTH-1:0] TOP = SUM_WIDTH'(1023);

  logic [9:0]                  accumulator;
  logic [2:0]                  hold;
  logic                        update;
  logic signed [SUM_WIDTH-1:0] step;
  logic signed [SUM_WIDTH-1:0] sum;
  logic [9:0]                  sum_low;
  logic [9:0]                  saturated;

  assign update = run && error_valid && hold == 3'd0 && !restart && !freeze;

  // Scale the error by Ki with four fraction bits
  assign step = SUM_WIDTH'(error) * $signed(SUM_WIDTH'({1'b0, gain}));
  assign sum  = $signed(SUM_WIDTH'(accumulator)) + step;
  assign sum_low = sum[9:0];

  // Saturate at both rails, and at the droop cap when it is set
  always_comb
    if (sum < 0)
      saturated = '0;
    else if (cap_enable && sum > $signed(SUM_WIDTH'(cap_value)))
      saturated = cap_value;
    else if (sum > TOP)
      saturated = '1;
    else
      saturated = sum_low;

  // Hold four cycles after a load or a change of N
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accumulator <= '0;
      hold        <= '0;
    end else begin
      if (restart)
        hold <= 3'd4;
      else if (hold != 3'd0)
        hold <= hold - 1'b1;

      if (load)
        accumulator <= load_value;
      else if (update)
        accumulator <= saturated;
    end

  assign fine              = accumulator[9:4];
  assign accumulator_value = accumulator;

endmodule
