// Lock test

module lock_detector #(
  parameter int ERROR_WIDTH = 10,
  parameter int WINDOW      = 8
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          clear,
  input  logic                          restart,
  input  logic signed [ERROR_WIDTH-1:0] error,
  input  logic                          error_valid,
  output logic                          lock,
  output logic signed [6:0]             sum,
  output logic                          pass
);

  localparam int RUN_WIDTH = $clog2(WINDOW + 1);
  localparam logic signed [ERROR_WIDTH-1:0] LIMIT = ERROR_WIDTH'(7);

  logic signed [3:0]    history      [WINDOW];
  logic signed [3:0]    history_next [WINDOW];
  logic signed [3:0]    limited;
  logic [RUN_WIDTH-1:0] run;
  logic [RUN_WIDTH-1:0] run_next;
  logic                 within_one;

  assign within_one = error >= -1 && error <= 1;

  // Saturate each error at 7 cycles, which no threshold reaches
  always_comb
    if (error > LIMIT)
      limited = 4'sd7;
    else if (error < -LIMIT)
      limited = -4'sd7;
    else
      limited = error[3:0];

  // Shift the newest error into the window
  always_comb begin
    history_next[0] = limited;
    for (int i = 1; i < WINDOW; i++)
      history_next[i] = history[i-1];

    sum = '0;
    for (int i = 0; i < WINDOW; i++)
      sum = sum + 7'(history_next[i]);

    if (!within_one)
      run_next = '0;
    else if (run == RUN_WIDTH'(WINDOW))
      run_next = run;
    else
      run_next = run + 1'b1;
  end

  assign pass = run_next == RUN_WIDTH'(WINDOW) && sum >= -7'sd1 && sum <= 7'sd1;

  // Count the run of errors within one and latch lock
  // A restart empties the window, so the sum after a load holds only new errors.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run  <= '0;
      lock <= 1'b0;
      for (int i = 0; i < WINDOW; i++)
        history[i] <= '0;
    end else if (clear || restart) begin
      run <= '0;
      if (clear)
        lock <= 1'b0;
      for (int i = 0; i < WINDOW; i++)
        history[i] <= '0;
    end else if (error_valid) begin
      run <= run_next;
      for (int i = 0; i < WINDOW; i++)
        history[i] <= history_next[i];
      if (pass)
        lock <= 1'b1;
    end

endmodule
