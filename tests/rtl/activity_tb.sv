// Register activity of lock at N = 32

`timescale 1ps / 1fs

module activity_tb;

  localparam realtime REF_PERIOD = 40000.0;
  localparam int      WINDOW     = 1000;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  j = 4'b0000;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [5:0]  fine;
  logic        mode, en, clk_en, lock, lol, cal_fail;
  logic        sense_rise = 1'b0;
  logic        sense_arm;

  logic        osc = 1'b0;
  real         frequency_mhz;

  initial forever #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  // Ring at 300 MHz plus 63 MHz a band and 1.4 MHz a fine code, as in loop_tb
  assign frequency_mhz = 300.0 + 63.0 * real'(band) + 1.4 * real'(fine);

  initial forever begin
    wait (en);
    #(1.0e6 / frequency_mhz / 2.0) osc = 1'b1;
    #(1.0e6 / frequency_mhz / 2.0) osc = 1'b0;
  end

  always @(posedge osc or negedge rst_n)
    if (!rst_n)
      j <= 4'b0000;
    else
      j <= {j[2:0], ~j[3]};

  valtic_ctrl dut (.*);

  task automatic write_register(input int address, input int data);
    @(negedge clk_ref);
    reg_addr  = 5'(address);
    reg_wdata = 16'(data);
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
  endtask

  initial begin
    realtime start;

    // Start at N = 32 in adaptive mode from a stored code near the target
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    write_register('h11, (1 << 15) | (7 << 10) | (25 << 4));
    write_register('h00, 'h0003);

    // Settle through lock, clk_en, the first stores and the droop hold's arming
    $display("waiting 600 reference cycles for lock to settle");
    repeat (600) @(negedge clk_ref);
    if (!(lock && clk_en && dut.tracking && dut.droop_armed)) begin
      $display("activity bench failed: lock %0d, clk_en %0d, tracking %0d, droop hold armed %0d",
               lock, clk_en, dut.tracking, dut.droop_armed);
      $fatal(1);
    end

    // Record every register over the window
    $display("recording %0d reference cycles of lock", WINDOW);
    $dumpfile("lock.vcd");
    $dumpvars(0, dut);
    start = $realtime;
    repeat (WINDOW) @(negedge clk_ref);
    $dumpflush;
    if (!(lock && clk_en)) begin
      $display("activity bench failed: lock lost in the window");
      $fatal(1);
    end
    $display("window %.0f ps from %.0f ps", $realtime - start, start);
    $finish;
  end

endmodule
