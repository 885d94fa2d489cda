// Tracking mean of the fine code

module code_store #(
  parameter int ERROR_WIDTH = 10
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          tracking,
  input  logic                          droop,
  input  logic                          restart,
  input  logic [9:0]                    accumulator,
  input  logic signed [ERROR_WIDTH-1:0] error,
  output logic                          store,
  output logic                          quiet,
  output logic [9:0]                    mean
);

  localparam logic signed [ERROR_WIDTH-1:0] LIMIT = ERROR_WIDTH'(7);

  logic [5:0]         count;
  logic [15:0]        total;
  logic [15:0]        total_next;
  logic signed [9:0]  drift;
  logic signed [9:0]  drift_next;
  logic signed [3:0]  limited;
  logic [9:0]         rounded;
  logic               summing;
  logic               open;
  logic               window_clock;

  always_comb
    if (error > LIMIT)
      limited = 4'sd7;
    else if (error < -LIMIT)
      limited = -4'sd7;
    else
      limited = error[3:0];

  assign total_next = total + 16'(accumulator);
  assign drift_next = drift + 10'(limited);
  assign store      = tracking && !droop && !restart && count == 6'd63;
  assign rounded    = 10'((total_next + 16'd32) >> 6);

  // Hold the mean at zero between stores, so that the words and the droop
  // reference that take it see no toggling
  assign mean = store ? rounded : '0;

  // A window whose errors sum within two cycles held the clock on target
  assign quiet = drift_next >= -10'sd2 && drift_next <= 10'sd2;

  // Clock the window only while it sums or still holds a sum to clear
  assign summing = tracking && !droop && !restart && !store;

  clock_gate window_gate (.clk(clk), .rst_n(rst_n), .enable(summing || open), .gated_clk(window_clock));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      open <= 1'b0;
    else
      open <= summing;

  // Sum 64 cycles of tracking and start again after each store
  always_ff @(posedge window_clock or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      total <= '0;
      drift <= '0;
    end else if (!summing) begin
      count <= '0;
      total <= '0;
      drift <= '0;
    end else begin
      count <= count + 1'b1;
      total <= total_next;
      drift <= drift_next;
    end

endmodule
