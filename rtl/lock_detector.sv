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

  localparam int RUN_WIDTH   = $clog2(WINDOW + 1);
  localparam int INDEX_WIDTH = $clog2(WINDOW);
  localparam int FILL_WIDTH  = $clog2(WINDOW + 1);
  localparam logic signed [ERROR_WIDTH-1:0] LIMIT = ERROR_WIDTH'(7);

  logic signed [3:0]      history [WINDOW];
  logic signed [3:0]      oldest;
  logic signed [3:0]      limited;
  logic signed [6:0]      total;
  logic [INDEX_WIDTH-1:0] oldest_index;
  logic [FILL_WIDTH-1:0]  filled;
  logic [RUN_WIDTH-1:0]   run;
  logic [RUN_WIDTH-1:0]   run_next;
  logic                   within_one;
  logic [WINDOW-1:0]      entry_enable;
  logic [WINDOW-1:0]      entry_clock;

  assign within_one = error >= -1 && error <= 1;

  // Saturate each error at 7 cycles, which no threshold reaches
  always_comb
    if (error > LIMIT)
      limited = 4'sd7;
    else if (error < -LIMIT)
      limited = -4'sd7;
    else
      limited = error[3:0];

  // Keep a running sum of the window, and replace its oldest error in place
  // instead of shifting the whole window every cycle. A restart or a clear
  // empties the window by counting its entries again rather than by clearing
  // them, so that the entries are clocked only when they take an error.
  assign oldest = filled == FILL_WIDTH'(WINDOW) ? history[oldest_index] : 4'sd0;
  assign sum    = total - 7'(oldest) + 7'(limited);

  always_comb
    if (!within_one)
      run_next = '0;
    else if (run == RUN_WIDTH'(WINDOW))
      run_next = run;
    else
      run_next = run + 1'b1;

  assign pass = run_next == RUN_WIDTH'(WINDOW) && sum >= -7'sd1 && sum <= 7'sd1;

  // Count the run of errors within one and latch lock
  // A restart empties the window, so the sum after a load holds only new errors.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run          <= '0;
      lock         <= 1'b0;
      total        <= '0;
      filled       <= '0;
      oldest_index <= '0;
    end else if (clear || restart) begin
      run    <= '0;
      total  <= '0;
      filled <= '0;
      if (clear)
        lock <= 1'b0;
    end else if (error_valid) begin
      run          <= run_next;
      total        <= sum;
      oldest_index <= oldest_index + 1'b1;
      if (filled != FILL_WIDTH'(WINDOW))
        filled <= filled + 1'b1;
      if (pass)
        lock <= 1'b1;
    end

  // Clock each entry only when it takes an error
  always_comb
    for (int i = 0; i < WINDOW; i++)
      entry_enable[i] = error_valid && !clear && !restart && oldest_index == INDEX_WIDTH'(i);

  clock_gate entry_gate [WINDOW-1:0] (.clk(clk), .rst_n(rst_n), .enable(entry_enable), .gated_clk(entry_clock));

  for (genvar i = 0; i < WINDOW; i++) begin : entry
    logic signed [3:0] value;

    always_ff @(posedge entry_clock[i] or negedge rst_n)
      if (!rst_n)
        value <= '0;
      else
        value <= limited;

    assign history[i] = value;
  end

endmodule
