// Droop hold

module droop_hold #(
  parameter int ERROR_WIDTH = 10
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          clear,
  input  logic                          forget,
  input  logic                          store,
  input  logic                          quiet,
  input  logic [9:0]                    mean,
  input  logic                          running,
  input  logic [9:0]                    accumulator,
  input  logic signed [ERROR_WIDTH-1:0] error,
  input  logic                          error_valid,
  output logic                          armed,
  output logic                          cap_enable,
  output logic [9:0]                    cap_value,
  output logic                          held,
  output logic                          restore,
  output logic [9:0]                    restore_value
);

  localparam logic [9:0] CAP_STEP = 10'd16;

  logic [9:0] reference;
  logic [1:0] store_count;
  logic       reference_clock;

  // Arm on the mean of a window that held the clock on target, then follow
  // the stored means by one sixteenth of a fine code every fourth store, one
  // fine code in about 164 us either way. A drop then finds the cap at most
  // one fine code above where the loop stood, however long it lasts or
  // however slowly it falls, and the return can't run faster than that. A
  // rise of the supply above its level leaves the cap where it was, so the
  // loop is not held slow when it falls back. A restore always lowers the
  // code, because the cap lies above the reference. Temperature moves the
  // ring far more slowly than the reference can follow.
  clock_gate reference_gate (.clk(clk), .rst_n(rst_n), .enable(clear || forget || store), .gated_clk(reference_clock));

  always_ff @(posedge reference_clock or negedge rst_n)
    if (!rst_n) begin
      armed       <= 1'b0;
      reference   <= '0;
      store_count <= '0;
    end else if (clear || forget) begin
      armed       <= 1'b0;
      store_count <= '0;
    end else if (store && !armed) begin
      armed     <= quiet;
      reference <= mean;
    end else if (store) begin
      store_count <= store_count + 1'b1;
      if (store_count == 2'd3 && mean > reference)
        reference <= reference + 1'b1;
      else if (store_count == 2'd3 && mean < reference)
        reference <= reference - 1'b1;
    end

  // Cap the code one fine code above the reference, and restore the reference
  // on the first error that shows the clock fast
  assign cap_enable    = armed && running;
  assign cap_value     = reference > 10'd1023 - CAP_STEP ? 10'd1023 : reference + CAP_STEP;
  assign held          = cap_enable && accumulator >= cap_value;
  assign restore       = held && error_valid && error < 0;
  assign restore_value = reference;

endmodule
