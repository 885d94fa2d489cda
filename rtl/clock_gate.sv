// Integrated clock gate

module clock_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic gated_clk
);

  logic open;

  // Pass the clock during reset too. The gated registers reset
  // asynchronously, but a simulator that starts with the reset already low
  // sees no falling edge and applies the reset only on a clock edge.
  assign open = enable || !rst_n;

`ifdef SYNTHESIS
  // Instantiate the kit's gate cell, so that the flow keeps a latch-based gate
  // that the tree and the timer know, and no gate is built of loose cells
  sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(open), .GCLK(gated_clk));
`else
  logic open_latched;

  // Latch the enable while the clock is low
  always_latch
    if (!clk)
      open_latched = open;

  assign gated_clk = clk && open_latched;
`endif

endmodule
