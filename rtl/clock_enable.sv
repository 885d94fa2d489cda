// Tile clock enable

module clock_enable #(
  parameter int ERROR_WIDTH = 10,
  parameter int WINDOW      = 16
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          clear,
  input  logic                          lock,
  input  logic                          tracking,
  input  logic signed [ERROR_WIDTH-1:0] error,
  input  logic                          error_valid,
  output logic                          clk_en
);

  localparam int RUN_WIDTH = $clog2(WINDOW + 1);

  logic signed [1:0]    history      [WINDOW];
  logic signed [1:0]    history_next [WINDOW];
  logic signed [6:0]    sum;
  logic [RUN_WIDTH-1:0] run;
  logic [RUN_WIDTH-1:0] run_next;
  logic                 counted;

  assign counted = lock && tracking && error >= -1 && error <= 1;

  // Shift the newest error into the window
  always_comb begin
    history_next[0] = error[1:0];
    for (int i = 1; i < WINDOW; i++)
      history_next[i] = history[i-1];

    sum = '0;
    for (int i = 0; i < WINDOW; i++)
      sum = sum + 7'(history_next[i]);

    if (!counted)
      run_next = '0;
    else if (run == RUN_WIDTH'(WINDOW))
      run_next = run;
    else
      run_next = run + 1'b1;
  end

  // Wait for 16 tracking errors whose sum is within one cycle before raising
  // the enable. The lock test can pass on the tail of the acquisition
  // overshoot, with the clock still up to 3% fast.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run    <= '0;
      clk_en <= 1'b0;
      for (int i = 0; i < WINDOW; i++)
        history[i] <= '0;
    end else if (clear) begin
      run    <= '0;
      clk_en <= 1'b0;
    end else if (error_valid) begin
      run <= run_next;
      for (int i = 0; i < WINDOW; i++)
        history[i] <= history_next[i];
      if (run_next == RUN_WIDTH'(WINDOW) && sum >= -7'sd1 && sum <= 7'sd1)
        clk_en <= 1'b1;
    end

endmodule
