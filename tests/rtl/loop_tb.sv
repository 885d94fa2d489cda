// Closed-loop testbench around a behavioural ring

`timescale 1ps / 1fs

module loop_tb;

  import bench_checks::*;

  localparam realtime REF_PERIOD = 40000.0;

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

  logic        osc = 1'b0;
  int          osc_cycles = 0;
  real         frequency_mhz;

  initial forever #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  // Ring at 300 MHz plus 63 MHz a band and 1.4 MHz a fine code
  assign frequency_mhz = 300.0 + 63.0 * real'(band) + 1.4 * real'(fine);

  initial forever begin
    wait (en);
    #(1.0e6 / frequency_mhz / 2.0) osc = 1'b1;
    #(1.0e6 / frequency_mhz / 2.0) osc = 1'b0;
  end

  // Johnson divide-by-8 reset with the logic
  always @(posedge osc or negedge rst_n)
    if (!rst_n)
      j <= 4'b0000;
    else
      j <= {j[2:0], ~j[3]};

  always @(posedge osc)
    osc_cycles <= osc_cycles + 1;

  valtic_ctrl dut (.*);

  task automatic write_register(input int address, input int data);
    @(negedge clk_ref);
    reg_addr  = 5'(address);
    reg_wdata = 16'(data);
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
  endtask

  function automatic int code_word(input int code_band, input real code_fine);
    return (1 << 15) | (code_band << 10) | int'(code_fine * 16.0);
  endfunction

  // Wait for lock and return the cycles taken
  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(negedge clk_ref);
      cycles++;
    end
  endtask

  // Count oscillator cycles over a number of reference cycles
  task automatic measure(input int cycles, output int count);
    int start;
    @(posedge clk_ref);
    start = osc_cycles;
    repeat (cycles) @(posedge clk_ref);
    count = osc_cycles - start;
  endtask

  initial begin
    int cycles, count, fine_before, band_before, worst_step, low_cycles;
    bit clock_early;

    $display("Closed loop");
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);

    // Cold start from a code 3% slow at N = 32
    $display("Start at N = 32 from band 7, fine 25");
    write_register('h11, code_word(7, 25.0));
    write_register('h00, 'h0003);
    clock_early = 1'b0;
    cycles = 0;
    while (!lock && cycles < 200) begin
      @(negedge clk_ref);
      if (clk_en && !lock)
        clock_early = 1'b1;
      cycles++;
    end
    $display("lock after %0d reference cycles at band %0d, fine %0d", cycles, band, fine);
    check(lock && cycles < 60, $sformatf("N 32: lock after %0d cycles", cycles));
    check(!clock_early, "clk_en before lock");

    // Wait for the tracking window that raises clk_en
    count = 0;
    while (!clk_en && count < 40) begin
      @(negedge clk_ref);
      count++;
    end
    $display("clk_en %0d reference cycles after lock", count);
    check(clk_en && lock, $sformatf("clk_en low %0d cycles after lock", count));
    check(count >= 16, $sformatf("clk_en %0d cycles after lock, before a full tracking window", count));
    repeat (64) @(negedge clk_ref);
    measure(200, count);
    $display("N 32 tracking: %0d cycles in 200 reference cycles, fine %0d", count, fine);
    check(count >= 32 * 200 - 2 && count <= 32 * 200 + 2, $sformatf("N 32: %0d cycles in 200", count));

    // Relock to N = 20 from its stored code, clk_en low until the proof
    $display("Level change to N = 20 from band 3, fine 8");
    write_register('h09, 20);
    write_register('h13, code_word(3, 8.0));
    band_before = int'(band);
    fine_before = int'(fine);
    write_register('h00, 'h0007);
    check(!clk_en && int'(band) == band_before && int'(fine) == fine_before && mode,
          "clk_en high or code or mode moved on the edge of the CTRL write");
    @(negedge clk_ref);
    check(band == 3 && fine == 6 && mode, $sformatf("relock load with its guard: band %0d, fine %0d", band, fine));
    worst_step = 0;
    fine_before = 6;
    low_cycles = 1;
    while (!clk_en && low_cycles < 40) begin
      @(negedge clk_ref);
      if ((int'(fine) - fine_before) > worst_step) worst_step = int'(fine) - fine_before;
      if ((fine_before - int'(fine)) > worst_step) worst_step = fine_before - int'(fine);
      low_cycles++;
    end
    $display("clk_en low for %0d reference cycles, fine within %0d of the load", low_cycles, worst_step);
    check(worst_step == 0, $sformatf("fine moved by %0d before the proof", worst_step));
    check(clk_en && low_cycles == 13, $sformatf("clk_en low for %0d reference cycles, expected 13", low_cycles));
    check(lock, "lock dropped on a relock from a valid code");
    // Wait out the approach from the guard at the tracking gain
    repeat (200) @(negedge clk_ref);
    measure(200, count);
    $display("N 20 tracking: %0d cycles in 200 reference cycles, fine %0d", count, fine);
    check(count >= 20 * 200 - 2 && count <= 20 * 200 + 2, $sformatf("N 20: %0d cycles in 200", count));

    // Odd N, where the sample phase walks across both counter edges
    $display("Level change to N = 17 from band 1, fine 40");
    write_register('h0A, 17);
    write_register('h15, code_word(1, 40.0));
    write_register('h00, 'h000B);
    repeat (200) @(negedge clk_ref);
    measure(1000, count);
    $display("N 17 tracking: %0d cycles in 1000 reference cycles, fine %0d", count, fine);
    check(count >= 17 * 1000 - 2 && count <= 17 * 1000 + 2, $sformatf("N 17: %0d cycles in 1000", count));
    check(lock, "N 17: lock lost");

    // Level without a code searches with the clock gated and fine held
    $display("Level change to a level without a code");
    write_register('h00, 'h000F);
    @(negedge clk_ref);
    check(!lock && !clk_en && en, "waiting level: lock or clk_en high, or en low");
    fine_before = int'(fine);
    repeat (20) @(negedge clk_ref);
    check(int'(fine) == fine_before, "fine left the search code during the search");

    // New N on the level in use: lock and clk_en fall and the search runs
    $display("Back to N = 17, then LEVEL2 written with N = 18");
    write_register('h00, 'h000B);
    wait_lock(200, cycles);
    count = 0;
    while (!clk_en && count < 100) begin
      @(negedge clk_ref);
      count++;
    end
    check(lock && clk_en, "N 17: no lock or clk_en after the return");
    write_register('h0A, 18);
    check(!lock && !clk_en, "lock or clk_en high on the edge of the LEVEL write");
    @(negedge clk_ref);
    check(!lock && !clk_en && band == 8 && fine == 9 && int'(dut.state) == 2,
          $sformatf("no search after the LEVEL write: state %0d, band %0d, fine %0d", dut.state, band, fine));
    check(!dut.registers.code_word[5][14] && !dut.registers.code_word[4][14], "level 2 codes still valid");
    wait_lock(200, cycles);
    count = 0;
    while (!clk_en && count < 100) begin
      @(negedge clk_ref);
      count++;
    end
    repeat (64) @(negedge clk_ref);
    measure(200, count);
    $display("N 18 after the search: %0d cycles in 200 reference cycles", count);
    check(count >= 18 * 200 - 2 && count <= 18 * 200 + 2, $sformatf("N 18: %0d cycles in 200", count));

    // Disable drops clk_en two edges before en
    $display("Disable");
    check(clk_en, "clk_en low before the disable");
    fine_before = int'(fine);
    write_register('h00, 'h000A);
    check(!clk_en && en, "clk_en high or en low on the edge that clears enable");
    @(negedge clk_ref);
    check(!clk_en && en, "en low one edge after enable is cleared");
    @(negedge clk_ref);
    check(!en && !clk_en && !lock, "outputs with enable low");
    check(int'(fine) == fine_before, "fine moved on disable");

    finish_checks();
  end

endmodule
