// Tracking mean of the fine code

module code_store (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tracking,
  input  logic       droop,
  input  logic       restart,
  input  logic [9:0] accumulator,
  output logic       store,
  output logic [9:0] mean
);

  logic [5:0]  count;
  logic [15:0] total;
  logic [15:0] total_next;

  assign total_next = total + 16'(accumulator);
  assign store      = tracking && !droop && !restart && count == 6'd63;
  assign mean       = 10'((total_next + 16'd32) >> 6);

  // Sum 64 cycles of tracking and start again after each store
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      total <= '0;
    end else if (!tracking || droop || restart || store) begin
      count <= '0;
      total <= '0;
    end else begin
      count <= count + 1'b1;
      total <= total_next;
    end

endmodule
