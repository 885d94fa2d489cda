// Reset test for Icarus

`timescale 1ns / 1ps

module reset_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  j = 4'b0000;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [5:0]  fine;
  logic        mode, en, clk_en, lock, lol, cal_fail;
  // The supply stays constant, so the sense never reports a rise
  logic        sense_rise = 1'b0;
  logic        sense_arm;

  int unknowns = 0;
  int samples = 0;

  always #20 clk_ref = ~clk_ref;

  valtic_ctrl dut (.*);

  // Count every output bit that is x or z, reading each register address
  task automatic count_unknowns(input string when);
    int found;
    found = 0;
    for (int address = 0; address < 32; address++) begin
      reg_addr = 5'(address);
      #1;
      for (int i = 0; i < 16; i++)
        if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) found++;
    end
    for (int i = 0; i < 4; i++)
      if (band[i] !== 1'b0 && band[i] !== 1'b1) found++;
    for (int i = 0; i < 6; i++)
      if (fine[i] !== 1'b0 && fine[i] !== 1'b1) found++;
    if (mode !== 1'b0 && mode !== 1'b1) found++;
    if (en !== 1'b0 && en !== 1'b1) found++;
    if (clk_en !== 1'b0 && clk_en !== 1'b1) found++;
    if (lock !== 1'b0 && lock !== 1'b1) found++;
    if (lol !== 1'b0 && lol !== 1'b1) found++;
    if (cal_fail !== 1'b0 && cal_fail !== 1'b1) found++;
    $display("%s: %0d unknown output bits", when, found);
    unknowns += found;
    samples++;
  endtask

  initial begin
    $display("Reset test with j held at 0000");

    // Assert reset before the first clock edge
    #1 rst_n = 1'b0;
    #4;
    count_unknowns("reset asserted");
    repeat (3) @(negedge clk_ref);
    count_unknowns("reset held three cycles");

    // Release reset with the ring stopped
    rst_n = 1'b1;
    repeat (6) @(negedge clk_ref);
    count_unknowns("six cycles after release");

    // Enable with no ring edge, so the search runs on a dead ring
    @(negedge clk_ref);
    reg_addr  = 5'h00;
    reg_wdata = 16'h0003;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
    repeat (20) @(negedge clk_ref);
    count_unknowns("twenty cycles after enable");
    repeat (60) @(negedge clk_ref);
    count_unknowns("eighty cycles after enable");

    $display("%0d samples, state %0d, enable %b, cal_fail %b, en %b", samples, dut.state, dut.enable, cal_fail, en);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
