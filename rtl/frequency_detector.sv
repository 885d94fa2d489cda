// Frequency detector join

module frequency_detector #(
  parameter int COUNT_WIDTH = 6,
  parameter int ERROR_WIDTH = 10
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic [COUNT_WIDTH-1:0]        rise_gray,
  input  logic [COUNT_WIDTH-1:0]        fall_gray,
  input  logic [3:0]                    johnson,
  input  logic [5:0]                    ratio,
  input  logic                          restart,
  output logic signed [ERROR_WIDTH-1:0] error,
  output logic                          error_valid,
  output logic                          code_fault
);

  localparam int TOTAL_WIDTH = COUNT_WIDTH + 3;

  logic [COUNT_WIDTH-1:0] rise_count;
  logic [COUNT_WIDTH-1:0] fall_count;
  logic [2:0]             phase;
  logic                   code_valid;
  logic [TOTAL_WIDTH-1:0] count;
  logic [TOTAL_WIDTH-1:0] count_previous;
  logic                   previous_valid;
  logic [TOTAL_WIDTH-1:0] difference;
  logic [1:0]             skip;

  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
    logic [COUNT_WIDTH-1:0] binary;
    binary[COUNT_WIDTH-1] = gray[COUNT_WIDTH-1];
    for (int i = COUNT_WIDTH - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  assign rise_count = gray_to_binary(rise_gray);
  assign fall_count = gray_to_binary(fall_gray);

  // Decode the Johnson phase
  always_comb begin
    code_valid = 1'b1;
    case (johnson)
      4'b0000: phase = 3'd0;
      4'b0001: phase = 3'd1;
      4'b0011: phase = 3'd2;
      4'b0111: phase = 3'd3;
      4'b1111: phase = 3'd4;
      4'b1110: phase = 3'd5;
      4'b1100: phase = 3'd6;
      4'b1000: phase = 3'd7;
      default: begin
        phase      = 3'd0;
        code_valid = 1'b0;
      end
    endcase
  end

  // Join the copy that is four cycles past its last edge. The routed counts
  // reach their synchronisers up to 2.7 oscillator cycles after the Johnson
  // bits at the fastest band-search trial, which a join two or three cycles
  // past the edge can't take. A count must never lead the Johnson bits.
  always_comb
    if (phase[2])
      count = {fall_count, phase};
    else
      count = {rise_count, phase};

  assign difference = count - count_previous;

  // Register the error of each sample pair
  // A restart drops every error until the sample of the first edge after the
  // load is the base, so the first error arrives as the integrator hold ends.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_previous <= '0;
      previous_valid <= 1'b0;
      skip           <= '0;
      error          <= '0;
      error_valid    <= 1'b0;
      code_fault     <= 1'b0;
    end else begin
      count_previous <= count;
      previous_valid <= code_valid;
      code_fault     <= !code_valid;

      if (restart)
        skip <= 2'd3;
      else if (skip != 2'd0)
        skip <= skip - 1'b1;

      if (code_valid && previous_valid && skip == 2'd0 && !restart) begin
        error       <= ERROR_WIDTH'(ratio) - ERROR_WIDTH'($signed(difference));
        error_valid <= 1'b1;
      end else begin
        error       <= '0;
        error_valid <= 1'b0;
      end
    end

endmodule
