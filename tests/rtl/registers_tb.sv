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
  // The supply stays constant, so the sense never reports a rise
  logic        sense_rise = 1'b0;
  logic        sense_arm;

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
  int refused_gain [6] = '{'h3247, 'h3276, 'h3746, 'h0246, 'h3A46, 'h324E};
  int refused_search [5] = '{0, 16, 63, 'h0109, 'hFFFF};

  initial begin
    int cycles;

    $display("Registers and sequencer");
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);

    // Check reset values
    $display("Reset values");
    expect_register('h00, 'h0002, "CTRL reset");
    expect_register('h01, 'h3246, "GAIN reset");
    expect_register('h02, 'h0009, "SEARCH reset");
    expect_register('h03, 'h0000, "STATUS reset");
    expect_register('h04, 'h0010, "STATE reset");
    for (int a = 5; a < 8; a++)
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
    expect_register('h01, 'h3246, "GAIN write with a threshold of 1 refused");
    write_register('h01, 'h2135);
    expect_register('h01, 'h2135, "GAIN write");
    foreach (refused_gain[i]) begin
      write_register('h01, refused_gain[i]);
      expect_register('h01, 'h2135, $sformatf("GAIN after a write of 0x%04h", refused_gain[i]));
    end
    write_register('h01, 'h3246);
    write_register('h02, 'hFFFF);
    expect_register('h02, 'h0009, "SEARCH write of 0xFFFF refused");
    foreach (refused_search[i]) begin
      write_register('h02, refused_search[i]);
      expect_register('h02, 'h0009, $sformatf("SEARCH after a write of %0d", refused_search[i]));
    end
    write_register('h02, 15);
    expect_register('h02, 15, "SEARCH at 15");
    write_register('h02, 1);
    expect_register('h02, 1, "SEARCH at 1");
    write_register('h02, 9);
    write_register('h03, 'hFFFF);
    expect_register('h03, 'h0000, "STATUS is read only");
    write_register('h04, 'hFFFF);
    expect_register('h04, 'h0010, "STATE is read only");
    for (int a = 5; a < 8; a++) begin
      write_register(a, 'hFFFF);
      expect_register(a, 0, "unused address after a write");
    end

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

    // Invalidate both CODE words of a level on every LEVEL write
    $display("LEVEL write invalidates the level's codes");
    write_register('h1A, 'h8000 | (3 << 10) | 100);
    write_register('h1B, 'h8000 | (4 << 10) | 200);
    write_register('h0D, 26);
    expect_register('h1A, (3 << 10) | 100, "fallback code of level 5 after its LEVEL write");
    expect_register('h1B, (4 << 10) | 200, "adaptive code of level 5 after its LEVEL write");
    for (int a = 16; a < 32; a++)
      if (a != 'h1A && a != 'h1B)
        expect_register(a, ((a & 1) << 15) | ((a & 15) << 10) | (a * 37 % 1024), "CODE of another level");
    write_register('h1B, 'h8000 | (4 << 10) | 200);
    write_register('h0D, 26);
    expect_register('h1B, (4 << 10) | 200, "code after a LEVEL write of the same N");
    write_register('h1B, 'h8000 | (4 << 10) | 200);
    write_register('h0D, 40);
    expect_register('h1B, 'h8000 | (4 << 10) | 200, "code after a refused LEVEL write");

    // Load the word of level 3 in fallback mode
    $display("Code load after enable");
    write_register('h16, (1 << 15) | (5 << 10) | (20 * 16 + 8));
    write_register('h00, 'h000D);
    check(mode == 1'b1, "mode changed on the edge of the CTRL write");
    check(!en, "en in the cycle of the enable write");
    @(negedge clk_ref);
    check(en, "en one cycle after enable");
    check(mode == 1'b0, "mode one edge after the CTRL write");
    cycles = 0;
    while (band != 5 && cycles < 20) begin
      @(negedge clk_ref);
      cycles++;
    end
    check(cycles == 8, $sformatf("band loaded %0d cycles after en, expected 8", cycles));
    check(fine == 20, $sformatf("fine %0d after the load, expected 20", fine));
    check(!clk_en && !lock, "clock enabled before lock");
    expect_register('h03, (20 << 7) | (5 << 3), "STATUS after the load");

    // A stopped ring raises lol, and the search that follows fails
    repeat (8) @(negedge clk_ref);
    check(lol && !lock && !clk_en, $sformatf("stopped ring: lol %0d, lock %0d", lol, lock));
    repeat (60) @(negedge clk_ref);
    check(cal_fail && band == 15 && fine == 63, $sformatf("stopped ring: cal_fail %0d, fine %0d, band %0d", cal_fail, fine, band));
    expect_register('h03, (63 << 7) | (15 << 3) | 6, "STATUS after the failed search");

    // Search again on a level without a valid code
    $display("Level without a valid code");
    write_register('h00, 'h0009);
    repeat (2) @(negedge clk_ref);
    check(band == 8 && fine == 9 && en && !clk_en, $sformatf("level 2 without code: band %0d, fine %0d", band, fine));
    check(cal_fail, "cal_fail cleared before a lock");
    write_register('h14, (1 << 15) | (9 << 10) | (33 * 16));
    @(negedge clk_ref);
    check(fine == 9, "code written during the search loaded");
    // Load the code with its guard, 1.25 fine codes at 33, one edge after the write
    write_register('h00, 'h000D);
    write_register('h00, 'h0009);
    check(band == 5, $sformatf("code of level 3 on the edge of the next write: band %0d", band));
    @(negedge clk_ref);
    check(band == 9 && fine == 31, $sformatf("code of level 2 after a level change: band %0d fine %0d", band, fine));
    check(dut.accumulator == 10'(33 * 16 - 16 - 4), $sformatf("guarded load %0d, expected %0d", dut.accumulator, 33 * 16 - 20));

    // Take the guard into the band below when the fine code is under it. The
    // landing code's margin of 2 codes exceeds the guard there, so the load is
    // the landing code plus the stored fine code, and must not wrap.
    write_register('h16, (1 << 15) | (5 << 10) | 8);
    write_register('h00, 'h000D);
    @(negedge clk_ref);
    check(band == 4 && dut.accumulator == 10'(328 + 8),
          $sformatf("band 5 fine 0.5 with its guard: band %0d, accumulator %0d, expected band 4, %0d", band, dut.accumulator, 328 + 8));
    write_register('h14, (1 << 15) | (0 << 10) | 8);
    write_register('h00, 'h0009);
    @(negedge clk_ref);
    check(band == 0 && dut.accumulator == 0, $sformatf("band 0 fine 0.5 with its guard: band %0d, accumulator %0d", band, dut.accumulator));

    // Disable and hold the codes
    $display("Disable");
    write_register('h00, 'h0008);
    check(en && !clk_en && !lock, "en low or clk_en high on the edge that clears enable");
    @(negedge clk_ref);
    check(en, "en low one edge after enable is cleared");
    @(negedge clk_ref);
    check(!en && !clk_en && !lock && !cal_fail && !lol, "outputs two edges after enable is cleared");
    cycles = int'(fine);
    repeat (10) @(negedge clk_ref);
    check(band == 0 && int'(fine) == cycles, "codes held with enable low");

    finish_checks();
  end

endmodule
