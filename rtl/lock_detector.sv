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
  output logic                          lock
);

  localparam int RUN_WIDTH = $clog2(WINDOW + 1);
  localparam int SUM_WIDTH = $clog2(WINDOW + 1) + 1;

  logic signed [1:0]           history      [WINDOW];
  logic signed [1:0]           history_next [WINDOW];
  logic [RUN_WIDTH-1:0]        run;
  logic [RUN_WIDTH-1:0]        run_next;
  logic signed [SUM_WIDTH-1:0] sum_next;
  logic                        within_one;

  assign within_one = error >= -1 && error <= 1;

  // Shift the newest error into the window
  always_comb begin
    history_next[0] = error[1:0];
    for (int i = 1; i < WINDOW; i++)
      history_next[i] = history[i-1];

    sum_next = '0;
    for (int i = 0; i < WINDOW; i++)
      sum_next = sum_next + SUM_WIDTH'(history_next[i]);

    if (!within_one)
      run_next = '0;
    else if (run == RUN_WIDTH'(WINDOW))
      run_next = run;
    else
      run_next = run + 1'b1;
  end

  // Count the run of errors within one and latch lock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run  <= '0;
      lock <= 1'b0;
      for (int i = 0; i < WINDOW; i++)
        history[i] <= '0;
    end else if (clear) begin
      run  <= '0;
      lock <= 1'b0;
    end else if (restart) begin
      run <= '0;
    end else if (error_valid) begin
      run <= run_next;
      for (int i = 0; i < WINDOW; i++)
        history[i] <= history_next[i];
      if (run_next == RUN_WIDTH'(WINDOW) && sum_next >= -1 && sum_next <= 1)
        lock <= 1'b1;
    end

endmodule
