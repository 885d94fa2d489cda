// Sequencer testbench on a behavioural ring

`timescale 1ps / 1fs

module sequencer_tb;

  import bench_checks::*;

  localparam realtime REF_PERIOD = 40000.0;
  localparam int      IDLE   = 0;
  localparam int      SEARCH = 2;
  localparam int      CHECK  = 3;
  localparam int      RUN    = 4;
  localparam int      FAILED = 5;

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

  // Ring current of 3.2 base units plus one unit a band, fine span 0.35 (4 + band) units
  real  scale = 1.0;
  real  base_units = 3.2;
  real  span = 0.35;
  bit   ring_dead = 1'b0;
  real  target_mhz = 800.0;
  real  worst_high = 0.0;
  logic osc = 1'b0;
  int   osc_cycles = 0;
  int   reference_cycles = 0;

  initial forever #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  function automatic real ring_mhz(input int ring_band, input real ring_fine);
    real current;
    current = (base_units + real'(ring_band) + span * (4.0 + real'(ring_band)) * ring_fine / 63.0) / base_units;
    return 300.0 * scale * $exp(0.6 * $ln(current));
  endfunction

  initial forever begin
    real half;
    wait (en && !ring_dead);
    half = 1.0e6 / ring_mhz(int'(band), real'(fine)) / 2.0;
    #(half) osc = 1'b1;
    #(half) osc = 1'b0;
  end

  // Johnson divide-by-8 reset with the logic
  always @(posedge osc or negedge rst_n)
    if (!rst_n)
      j <= 4'b0000;
    else
      j <= {j[2:0], ~j[3]};

  always @(posedge osc)
    osc_cycles <= osc_cycles + 1;

  // Track the highest clock above target while clk_en is high
  always @(posedge clk_ref) begin
    reference_cycles <= reference_cycles + 1;
    if (clk_en && ring_mhz(int'(band), real'(fine)) / target_mhz - 1.0 > worst_high)
      worst_high = ring_mhz(int'(band), real'(fine)) / target_mhz - 1.0;
  end

  valtic_ctrl dut (.*);

  task automatic write_register(input int address, input int data);
    @(negedge clk_ref);
    reg_addr  = 5'(address);
    reg_wdata = 16'(data);
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input int address, output int value);
    @(negedge clk_ref);
    reg_addr = 5'(address);
    #1;
    value = int'(reg_rdata);
  endtask

  function automatic real offset;
    return ring_mhz(int'(band), real'(fine)) / target_mhz - 1.0;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Scale the ring so that band and fine code give the target times a factor
  task automatic aim(input int n, input int aim_band, input real aim_fine, input real factor);
    target_mhz = 25.0 * real'(n);
    scale      = 1.0;
    scale      = target_mhz * factor / ring_mhz(aim_band, aim_fine);
  endtask

  // Disable, clear the codes of level 0, set N and enable
  task automatic cold_start(input int n, input int adaptive);
    write_register('h00, adaptive << 1);
    write_register('h10, 0);
    write_register('h11, 0);
    write_register('h08, n);
    write_register('h00, 1 | (adaptive << 1));
  endtask

  // Wait for lock, stopping early on a failed search
  task automatic wait_lock(input int limit, output int cycles, output bit gated);
    cycles = 0;
    gated  = 1'b1;
    while (!lock && !cal_fail && cycles < limit) begin
      @(negedge clk_ref);
      if (clk_en && int'(dut.state) != RUN)
        gated = 1'b0;
      cycles++;
    end
  endtask

  // Wait until the frequency stays within a band for a span of cycles
  task automatic settle_time(input int limit, input real tolerance, output int settled);
    settled = 0;
    for (int k = 1; k <= limit; k++) begin
      @(negedge clk_ref);
      if (magnitude(offset()) > tolerance)
        settled = k;
    end
  endtask

  // Floor band by the 4-cycle count, with the count's one-cycle uncertainty
  function automatic bit band_acceptable(input int n, input int chosen);
    real lowest, highest;
    lowest  = target_mhz * (1.0 - 1.0 / (4.0 * real'(n)));
    highest = target_mhz * (1.0 + 1.0 / (4.0 * real'(n)));
    if (ring_mhz(chosen, 9.0) >= highest && chosen != 0)
      return 1'b0;
    if (chosen != 15 && ring_mhz(chosen + 1, 9.0) <= lowest)
      return 1'b0;
    return 1'b1;
  endfunction

  int  found_band;
  real sides [2] = '{1.005, 0.995};

  initial begin
    int cycles, settled, value, word, worst_lock, missed, rail_cycles, stored, expected_mean;
    int band_before, store_count, search_cycles, worst_enable;
    bit gated;
    real mean_total;

    $display("Sequencer on a behavioural ring");
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);

    // Search with the target at each band edge, every N
    $display("Band search, target 0.5%% above and below fine 9 of each band, N = 16 to 32");
    worst_lock   = 0;
    worst_enable = 0;
    missed       = 0;
    for (int n = 16; n <= 32; n++) begin
      for (int b = 0; b < 16; b++)
        foreach (sides[s]) begin
          aim(n, b, 9.0, sides[s]);
          cold_start(n, 1);
          cycles = 0;
          while (int'(dut.state) != RUN && int'(dut.state) != FAILED && cycles < 80) begin
            @(negedge clk_ref);
            cycles++;
          end
          found_band = int'(band);
          search_cycles = cycles;
          check(band_acceptable(n, found_band),
                $sformatf("N %0d, target %.3f of band %0d fine 9: search ended in band %0d", n, sides[s], b, found_band));
          wait_lock(120, cycles, gated);
          cycles += search_cycles;
          if (cycles > worst_lock) worst_lock = cycles;
          check(lock && !cal_fail, $sformatf("N %0d band %0d side %0d: no lock", n, b, s));
          check(gated, $sformatf("N %0d band %0d side %0d: clk_en high before lock", n, b, s));
          while (lock && !clk_en && cycles < 200) begin
            @(negedge clk_ref);
            cycles++;
          end
          if (cycles > worst_enable) worst_enable = cycles;
          check(clk_en && cycles <= 125, $sformatf("N %0d band %0d side %0d: clk_en %0d cycles after the CTRL write", n, b, s, cycles));
          if (!band_acceptable(n, found_band)) missed++;
        end
      $display("N %0d: 32 searches, %0d outside the floor band so far, slowest lock %0d and slowest clk_en %0d reference cycles after the CTRL write",
               n, missed, worst_lock, worst_enable);
    end
    check(worst_lock <= 125, $sformatf("cold start took %0d reference cycles", worst_lock));

    // Gain levels through a cold start and the store of the tracking mean
    $display("Gain levels and code store at N = 24, fallback");
    aim(24, 6, 30.0, 1.0);
    cold_start(24, 0);
    wait_lock(150, cycles, gated);
    check(lock, "N 24: no lock");
    check(!dut.tracking || lock, "tracking before lock");
    cycles = 0;
    while (!dut.store && cycles < 200) begin
      @(negedge clk_ref);
      cycles++;
    end
    check(dut.store, "no store after 200 cycles of lock");
    mean_total = 0.0;
    for (int k = 0; k < 64; k++) begin
      @(negedge clk_ref);
      check(dut.tracking, $sformatf("tracking dropped %0d cycles after the first store", k));
      mean_total += real'(dut.accumulator);
      if (k == 63)
        check(dut.store, "second store not 64 cycles after the first");
    end
    expected_mean = int'(mean_total / 64.0);
    @(negedge clk_ref);
    read_register('h10, word);
    $display("stored code 0x%04h, mean of the accumulator %.2f", word, mean_total / 64.0);
    check(word[15] && ((word >> 10) & 15) == int'(band), "stored word not valid or wrong band");
    check((word & 1023) >= expected_mean - 1 && (word & 1023) <= expected_mean + 1,
          $sformatf("stored fine %0d against the mean %0d", word & 1023, expected_mean));

    // Relock at odd N from stored codes, both ways
    $display("Level change relock, N = 24 and N = 17, fallback");
    write_register('h09, 17);
    target_mhz = 25.0 * 17.0;
    write_register('h00, 1 | (1 << 2));
    wait_lock(150, cycles, gated);
    check(lock, "level 1 search did not lock");
    repeat (140) @(negedge clk_ref);
    read_register('h12, word);
    check(word[15] == 1'b1, "level 1 code not stored");
    write_register('h00, 1);
    target_mhz = 25.0 * 24.0;
    settle_time(100, 0.005, settled);
    $display("relock to N 24: within 0.5%% after %0d reference cycles", settled);
    check(settled <= 37, $sformatf("relock to N 24 took %0d cycles", settled));
    check(lock && clk_en, "lock or clk_en dropped in the relock to N 24");
    write_register('h00, 1 | (1 << 2));
    target_mhz = 25.0 * 17.0;
    settle_time(100, 0.005, settled);
    $display("relock to N 17: within 0.5%% after %0d reference cycles", settled);
    check(settled <= 37, $sformatf("relock to N 17 took %0d cycles", settled));
    check(lock && clk_en, "lock or clk_en dropped in the relock to N 17");

    // Relock from a code stored at another supply, 5% slow
    $display("Relock at N = 16 from a code 5%% slow");
    aim(16, 0, 40.0, 1.0);
    write_register('h0B, 16);
    cold_start(16, 0);
    write_register('h00, 0);
    write_register('h16, (1 << 15) | (0 << 10) | (40 * 16));
    write_register('h00, 1 | (3 << 2));
    wait_lock(150, cycles, gated);
    repeat (20) @(negedge clk_ref);
    scale = scale * 0.95;
    write_register('h00, 1);
    repeat (10) @(negedge clk_ref);
    write_register('h00, 1 | (3 << 2));
    settle_time(100, 0.005, settled);
    $display("relock from 5%% slow: within 0.5%% after %0d reference cycles", settled);
    check(settled <= 37, $sformatf("relock from 5%% slow took %0d cycles", settled));

    // Lasting drop at N = 16 in band 0 in fallback mode
    // Fine 50 is the highest code of band 0 that the search at fine 9 keeps
    // in band 0, and 5% takes it past the top rail.
    $display("Top rail at N = 16, band 0, fallback: lasting 5%% drop");
    aim(16, 0, 50.0, 1.0);
    cold_start(16, 0);
    wait_lock(150, cycles, gated);
    repeat (100) @(negedge clk_ref);
    check(lock && band == 0, $sformatf("N 16 band 0: lock %0d, band %0d", lock, band));
    worst_high = 0.0;
    scale = scale * 0.95;
    rail_cycles = 0;
    band_before = int'(band);
    cycles = 0;
    while (int'(band) == band_before && cycles < 300) begin
      @(negedge clk_ref);
      if (fine == 63) rail_cycles++;
      cycles++;
    end
    $display("band %0d to %0d after %0d cycles at the top rail", band_before, band, rail_cycles);
    check(int'(band) == band_before + 1, "no band step up");
    check(rail_cycles >= 64 && rail_cycles <= 66, $sformatf("band step after %0d cycles at the rail", rail_cycles));
    settle_time(150, 0.005, settled);
    $display("after the step: within 0.5%% after %0d cycles, worst %.2f%% above target with clk_en high", settled, 100.0 * worst_high);
    check(lock && clk_en && !lol, "lock, clk_en or lol changed by the band step");
    check(worst_high <= 0.01, $sformatf("clock %.2f%% above target with clk_en high", 100.0 * worst_high));
    check(settled < 150, "no relock after the band step");

    // Same with a ring whose base and fine span are off the design values
    $display("Top rail at N = 20 with base 3.5 units and fine span 0.32: lasting 15%% drop");
    base_units = 3.5;
    span       = 0.32;
    aim(20, 2, 36.0, 1.0);
    cold_start(20, 0);
    wait_lock(150, cycles, gated);
    repeat (100) @(negedge clk_ref);
    worst_high = 0.0;
    band_before = int'(band);
    scale = scale * 0.85;
    repeat (250) @(negedge clk_ref);
    $display("band %0d to %0d, worst %.2f%% above target with clk_en high, offset %.2f%%",
             band_before, band, 100.0 * worst_high, 100.0 * offset());
    check(int'(band) == band_before + 1, "off-design ring: no band step up");
    check(worst_high <= 0.01, $sformatf("off-design ring: clock %.2f%% above target", 100.0 * worst_high));
    base_units = 3.2;
    span       = 0.35;

    // Bottom rail at N = 32 under a slow rise
    $display("Bottom rail at N = 32, fallback: 7%% rise over 700 cycles");
    aim(32, 9, 12.0, 1.0);
    cold_start(32, 0);
    wait_lock(150, cycles, gated);
    repeat (100) @(negedge clk_ref);
    band_before = int'(band);
    worst_high = 0.0;
    for (int k = 0; k < 700; k++) begin
      scale = scale * 1.0001;
      @(negedge clk_ref);
    end
    repeat (150) @(negedge clk_ref);
    $display("band %0d to %0d, worst %.2f%% above target with clk_en high, offset %.2f%%",
             band_before, band, 100.0 * worst_high, 100.0 * offset());
    check(int'(band) == band_before - 1, "no band step down");
    check(worst_high <= 0.01, $sformatf("bottom rail: clock %.2f%% above target", 100.0 * worst_high));
    check(lock && clk_en && magnitude(offset()) <= 0.005, "no relock after the step down");

    // Droop in adaptive mode: a short one is held, a lasting one steps after the bound
    $display("Droop at N = 16, adaptive: 8%% drop for 100 cycles, then lasting");
    aim(16, 0, 50.0, 1.0);
    cold_start(16, 1);
    wait_lock(150, cycles, gated);
    repeat (200) @(negedge clk_ref);
    read_register('h11, stored);
    check(stored[15], "no code stored before the droop");
    band_before = int'(band);
    scale = scale * 0.92;
    repeat (100) @(negedge clk_ref);
    check(fine == 63 && dut.droop && lock && clk_en, "short droop: not held at the top rail in lock");
    read_register('h03, value);
    check(value[15], "STATUS droop bit low during the droop");
    read_register('h11, value);
    check(value == stored, "code stored during the short droop");
    worst_high = 0.0;
    scale = scale / 0.92;
    repeat (100) @(negedge clk_ref);
    $display("short droop: recovery took the clock %.2f%% above target with clk_en high", 100.0 * worst_high);
    check(int'(band) == band_before && lock && !dut.droop, "short droop: band stepped or lock lost");
    read_register('h11, stored);
    scale = scale * 0.92;
    rail_cycles = 0;
    store_count = 0;
    cycles = 0;
    while (int'(band) == band_before && cycles < 600) begin
      @(negedge clk_ref);
      if (fine == 63) rail_cycles++;
      if (fine != 63) worst_high = 0.0;
      if (dut.store) store_count++;
      cycles++;
    end
    read_register('h11, value);
    $display("lasting droop: band %0d to %0d after %0d cycles at the top rail, %0d stores", band_before, band, rail_cycles, store_count);
    check(int'(band) == band_before + 1, "lasting droop: no band step");
    check(rail_cycles >= 256 && rail_cycles <= 258, $sformatf("lasting droop: step after %0d cycles", rail_cycles));
    check(store_count == 0 && value == stored, "code stored during the droop");
    settle_time(150, 0.005, settled);
    check(lock && clk_en && settled < 150, "lasting droop: no relock after the step");
    check(worst_high <= 0.01, $sformatf("lasting droop: clock %.2f%% above target", 100.0 * worst_high));

    // Stopped ring in either mode
    for (int adaptive = 0; adaptive < 2; adaptive++) begin
      $display("Stopped ring, mode %0d", adaptive);
      aim(24, 5, 30.0, 1.0);
      cold_start(24, adaptive);
      wait_lock(150, cycles, gated);
      repeat (20) @(negedge clk_ref);
      ring_dead = 1'b1;
      cycles = 0;
      while (!lol && cycles < 10) begin
        @(negedge clk_ref);
        cycles++;
      end
      $display("lol %0d reference cycles after the ring stopped", cycles);
      check(lol && !lock && !clk_en && cycles <= 6, $sformatf("stopped ring: lol %0d after %0d cycles", lol, cycles));
      repeat (70) @(negedge clk_ref);
      check(cal_fail && lol && !clk_en && int'(dut.state) == FAILED, "stopped ring: search did not fail");
      ring_dead = 1'b0;
    end

    // Calibration failures
    $display("Dead ring from enable");
    ring_dead = 1'b1;
    aim(24, 5, 30.0, 1.0);
    cold_start(24, 1);
    wait_lock(80, cycles, gated);
    check(cal_fail && !lock && !clk_en && band == 15, $sformatf("dead ring: cal_fail %0d, band %0d", cal_fail, band));
    ring_dead = 1'b0;

    $display("N = 32 beyond band 15 fine 63, and N = 16 below band 0 fine 0");
    aim(32, 15, 63.0, 0.97);
    cold_start(32, 0);
    wait_lock(80, cycles, gated);
    check(cal_fail && !lock && band == 15, "N 32 out of reach: no cal_fail");
    aim(16, 0, 0.0, 1.03);
    cold_start(16, 0);
    wait_lock(80, cycles, gated);
    check(cal_fail && !lock && band == 0, "N 16 out of reach: no cal_fail");
    aim(32, 15, 62.0, 1.0);
    cold_start(32, 0);
    wait_lock(120, cycles, gated);
    check(lock && !cal_fail, "N 32 at band 15 fine 62: no lock");
    aim(16, 0, 1.0, 1.0);
    cold_start(16, 0);
    wait_lock(120, cycles, gated);
    check(lock && !cal_fail, "N 16 at band 0 fine 1: no lock");

    // Rail codes of the end bands with the target within the lock test
    $display("Target 0.2%% above band 0 fine 0 at N = 16, and 0.2%% above band 15 fine 63 at N = 32");
    aim(16, 0, 0.0, 1.0 / 1.002);
    cold_start(16, 0);
    wait_lock(120, cycles, gated);
    repeat (40) @(negedge clk_ref);
    missed = 0;
    rail_cycles = 0;
    repeat (300) begin
      @(negedge clk_ref);
      if (lol || !lock || !clk_en) missed++;
      if (fine == 0) rail_cycles++;
    end
    $display("band 0: %0d of 300 cycles at fine 0, %0d without lock or clk_en", rail_cycles, missed);
    check(lock && band == 0 && missed == 0 && !cal_fail, $sformatf("band 0 fine 0: %0d cycles without lock, lol %0d", missed, lol));
    check(magnitude(offset()) <= 0.005, $sformatf("band 0 fine 0: clock %.2f%% off target", 100.0 * offset()));
    aim(32, 15, 63.0, 0.998);
    cold_start(32, 0);
    wait_lock(120, cycles, gated);
    repeat (40) @(negedge clk_ref);
    missed = 0;
    rail_cycles = 0;
    repeat (300) begin
      @(negedge clk_ref);
      if (lol || !lock || !clk_en) missed++;
      if (fine == 63) rail_cycles++;
    end
    $display("band 15: %0d of 300 cycles at fine 63, %0d without lock or clk_en", rail_cycles, missed);
    check(lock && band == 15 && missed == 0 && !cal_fail, $sformatf("band 15 fine 63: %0d cycles without lock, lol %0d", missed, lol));

    // Band end: lasting drop at band 15 raises lol and the search fails
    $display("Top rail at band 15, fallback");
    aim(32, 15, 58.0, 1.0);
    cold_start(32, 0);
    wait_lock(150, cycles, gated);
    repeat (50) @(negedge clk_ref);
    scale = scale * 0.95;
    cycles = 0;
    while (!lol && cycles < 200) begin
      @(negedge clk_ref);
      cycles++;
    end
    $display("lol %0d cycles after the drop", cycles);
    check(lol && !lock && !clk_en, "band 15 rail: no lol");
    repeat (60) @(negedge clk_ref);
    check(cal_fail && lol, "band 15 rail: search did not fail");

    finish_checks();
  end

endmodule
