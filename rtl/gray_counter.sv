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

  // Decode the registered Gray code, so that the counter holds no binary copy
  always_comb begin
    count[WIDTH-1] = count_gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      count[i] = count[i+1] ^ count_gray[i];
  end

  assign count_next = count + 1'b1;

  // Register the Gray code itself so that one output bit moves an edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count_gray <= '0;
    else
      count_gray <= count_next ^ (count_next >> 1);

endmodule
