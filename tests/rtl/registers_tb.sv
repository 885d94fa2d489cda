// Register block and sequencer testbench

`timescale 1ns / 1ps

module registers_tb;

  import bench_checks::*;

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

  initial forever #20 clk_ref = ~clk_ref;

  valtic_ctrl dut (.*);

  task automatic write_register(input int address, input int data);
    reg_addr  = 5'(address);
    reg_wdata = 16'(data);
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input int address, output int value);
    reg_addr = 5'(address);
    #1;
    value = int'(reg_rdata);
  endtask

  task automatic expect_register(input int address, input int expected, input string what);
    int value;
    read_register(address, value);
    check(value == expected, $sformatf("%s: 0x%02h reads 0x%04h, expected 0x%04h", what, address, value, expected));
  endtask

  int refused [7] = '{0, 15, 33, 63, 'h0050, 'h0410, 'hFFFF};

  initial begin
    int cycles;

    $display("Registers and sequencer");
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);

    // Check reset values
    $display("Reset values");
    expect_register('h00, 'h0002, "CTRL reset");
    expect_register('h01, 'h0840, "GAIN reset");
    expect_register('h02, 'h2D09, "SEARCH reset");
    expect_register('h03, 'h0000, "STATUS reset");
    for (int a = 4; a < 8; a++)
      expect_register(a, 0, "unused address");
    for (int a = 8; a < 16; a++)
      expect_register(a, 32, "LEVEL reset");
    for (int a = 16; a < 32; a++)
      expect_register(a, 0, "CODE reset");
    check(band == 0 && fine == 0 && mode && !en && !clk_en && !lock && !lol && !cal_fail,
          "outputs after reset");

    // Check field widths
    $display("Field widths");
    write_register('h00, 'hFFE2);
    expect_register('h00, 'h0002, "CTRL upper bits");
    check(!en, "en with enable low");
    write_register('h01, 'h1234);
    expect_register('h01, 'h1234, "GAIN write");
    write_register('h01, 'h0840);
    write_register('h02, 'hFFFF);
    expect_register('h02, 'h3F3F, "SEARCH fields");
    write_register('h02, 'h2D09);
    write_register('h03, 'hFFFF);
    expect_register('h03, 'h0000, "STATUS is read only");

    // Refuse LEVEL values outside 16 to 32
    $display("LEVEL limits");
    foreach (refused[i]) begin
      write_register('h0A, refused[i]);
      expect_register('h0A, 32, $sformatf("LEVEL2 after a write of %0d", refused[i]));
    end
    for (int a = 8; a < 16; a++)
      write_register(a, 16 + 2 * (a - 8));
    for (int a = 8; a < 16; a++)
      expect_register(a, 16 + 2 * (a - 8), "LEVEL accepted");
    write_register('h0F, 16);
    expect_register('h0F, 16, "LEVEL7 at 16");
    write_register('h0F, 32);
    expect_register('h0F, 32, "LEVEL7 at 32");
    write_register('h0F, 17);
    expect_register('h0F, 17, "LEVEL7 at 17");

    // Store distinct CODE words and read them back
    $display("CODE words");
    write_register('h13, 'hFFFF);
    expect_register('h13, 'hBFFF, "CODE bit 14");
    for (int a = 16; a < 32; a++)
      write_register(a, ((a & 1) << 15) | ((a & 15) << 10) | (a * 37 % 1024));
    for (int a = 16; a < 32; a++)
      expect_register(a, ((a & 1) << 15) | ((a & 15) << 10) | (a * 37 % 1024), "CODE readback");

    // Load the word of level 3 in fallback mode
    $display("Code load after enable");
    write_register('h16, (1 << 15) | (5 << 10) | (20 * 16 + 8));
    write_register('h00, 'h000D);
    check(mode == 1'b0, "mode follows CTRL");
    check(!en, "en in the cycle of the enable write");
    @(negedge clk_ref);
    check(en, "en one cycle after enable");
    cycles = 0;
    while (band != 5 && cycles < 20) begin
      @(negedge clk_ref);
      cycles++;
    end
    check(cycles == 8, $sformatf("band loaded %0d cycles after en, expected 8", cycles));
    check(fine == 20, $sformatf("fine %0d after the load, expected 20", fine));
    check(!clk_en && !lock, "clock enabled before lock");
    expect_register('h03, (20 << 7) | (5 << 3), "STATUS after the load");

    // A stopped ring reads as slow, so fine climbs to its rail
    repeat (40) @(negedge clk_ref);
    check(fine == 63 && band == 5, $sformatf("stopped ring: fine %0d, band %0d", fine, band));
    check(!lock && !clk_en, "stopped ring locked");

    // Wait on a level without a valid code
    $display("Level without a valid code");
    write_register('h00, 'h0009);
    repeat (12) @(negedge clk_ref);
    check(band == 5 && fine == 63 && en, "level 2 without code: codes held, en high");
    write_register('h14, (1 << 15) | (9 << 10) | (33 * 16));
    @(negedge clk_ref);
    check(band == 9 && fine == 33, $sformatf("code written while waiting: band %0d fine %0d", band, fine));

    // Disable and hold the codes
    $display("Disable");
    write_register('h00, 'h0008);
    @(negedge clk_ref);
    check(!en && !clk_en && !lock, "outputs with enable low");
    cycles = int'(fine);
    repeat (10) @(negedge clk_ref);
    check(band == 9 && int'(fine) == cycles, "codes held with enable low");

    finish_checks();
  end

endmodule
