// Gray-coded edge counter

module gray_counter #(
  parameter int WIDTH = 6
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count_gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + 1'b1;

  // Register the Gray code itself so that one output bit moves an edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end

endmodule
