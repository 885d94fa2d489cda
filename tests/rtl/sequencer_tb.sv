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
    if (clk_en && !sense_rise && ring_mhz(int'(band), real'(fine)) / target_mhz - 1.0 > worst_high)
      worst_high = ring_mhz(int'(band), real'(fine)) / target_mhz - 1.0;
  end

  // Supply sense as its block behaves: the sample follows the supply while
  // disarmed, and with arm high rise sets 5 ns after the supply stands 3 mV
  // above the sample and holds until arm falls. rise closes the clock gate.
  real  supply = 1.8;
  real  sense_sample = 1.8;
  real  sense_threshold = 0.003;
  logic sense_rise = 1'b0;
  logic sense_arm;
  int   sense_trips = 0;
  int   sense_rearms = 0;

  always_latch
    if (!(sense_arm && en)) begin
      sense_sample = supply;
      sense_rise   = 1'b0;
    end

  always begin
    wait (sense_arm && en && !sense_rise && supply - sense_sample > sense_threshold);
    #5000;
    if (sense_arm && en && !sense_rise) begin
      sense_rise = 1'b1;
      sense_trips++;
    end
  end

  always @(posedge clk_ref)
    if (dut.sense_rearm) sense_rearms++;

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

  // Wait for a held droop to restore, counting the fast errors while held
  task automatic await_restore(output int cycles, output int fast_errors);
    cycles      = 0;
    fast_errors = 0;
    while (dut.droop && cycles < 40) begin
      @(negedge clk_ref);
      if (dut.droop && dut.error_valid && dut.error < 0) fast_errors++;
      cycles++;
    end
  endtask

  // Count the cycles without lock or clk_en over a span
  task automatic count_missed(input int span, output int missed);
    missed = 0;
    repeat (span) begin
      @(negedge clk_ref);
      if (!lock || !clk_en) missed++;
    end
  endtask

  // Ramp the supply over a number of cycles, the ring speeding up with it
  task automatic ramp_supply(input real volts, input real speed_up, input int steps);
    repeat (steps) begin
      @(posedge clk_ref);
      #5000;
      supply = supply + volts / real'(steps);
      scale  = scale * $exp($ln(1.0 + speed_up) / real'(steps));
    end
  endtask

  // Count the cycles with clk_en low over a span
  task automatic count_gated(input int span, output int gated_cycles);
    gated_cycles = 0;
    repeat (span) begin
      @(negedge clk_ref);
      if (!clk_en) gated_cycles++;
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

  // Fine code of a band that runs the ring at a factor times the target
  function automatic real fine_for(input int code_band, input real factor);
    real code;
    code = 0.0;
    while (code < 63.0 && ring_mhz(code_band, code + 1.0 / 16.0) <= factor * target_mhz)
      code += 1.0 / 16.0;
    return code;
  endfunction

  int  found_band;
  real sides [2] = '{1.005, 0.995};

  initial begin
    int cycles, settled, value, word, worst_lock, missed, rail_cycles, stored, expected_mean;
    int band_before, store_count, search_cycles, worst_enable, highest, fast_errors;
    int fine_before, low_cycles, steps, retry_start, retries;
    int landed_at, errors, enable_level, held_cycles, step_cycles, bad_steps, drift_n, drift_band;
    int last_reference, trips_before, rearms_before;
    real stale_fine, code_before, drop, drift_start;
    int  stale_band;
    string kind;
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

    // Count the errors from the search's hand-over to the tracking gain
    cycles       = 0;
    landed_at    = -1;
    errors       = 0;
    enable_level = -1;
    while (!dut.tracking && cycles < 300) begin
      if (landed_at >= 0 && dut.error_valid) errors++;
      if (dut.landed) landed_at = cycles;
      @(negedge clk_ref);
      if (clk_en && enable_level < 0) enable_level = int'(dut.gain_level);
      cycles++;
    end
    $display("search handed over after %0d cycles, tracking gain after %0d more errors, clk_en raised at gain level %0d",
             landed_at, errors, enable_level);
    check(landed_at >= 0 && errors >= 48, $sformatf("tracking gain %0d errors after the search", errors));
    check(enable_level == 1, $sformatf("clk_en raised at gain level %0d, expected the intermediate gain", enable_level));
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
    @(negedge clk_ref);
    wait_lock(150, cycles, gated);
    check(lock, "level 1 search did not lock");
    cycles = 0;
    while (!dut.store && cycles < 200) begin
      @(negedge clk_ref);
      cycles++;
    end
    @(negedge clk_ref);
    read_register('h12, word);
    $display("level 1 code stored %0d cycles after lock", cycles);
    check(word[15] == 1'b1, "level 1 code not stored");
    write_register('h00, 1);
    target_mhz = 25.0 * 24.0;
    settle_time(100, 0.005, settled);
    $display("relock to N 24: within 0.5%% after %0d reference cycles", settled);
    check(settled <= 37, "relock to N 24 within 37 cycles", $sformatf("%0d cycles", settled));
    check(lock && clk_en, "lock or clk_en dropped in the relock to N 24");
    write_register('h00, 1 | (1 << 2));
    target_mhz = 25.0 * 17.0;
    settle_time(100, 0.005, settled);
    $display("relock to N 17: within 0.5%% after %0d reference cycles", settled);
    check(settled <= 37, "relock to N 17 within 37 cycles", $sformatf("%0d cycles", settled));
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

    // Relock from stale codes: clk_en low from the CTRL write until the proof
    // or the lock rule, the code and mode one edge after clk_en falls
    $display("Relock from stale codes, N = 24, fallback, target at band 6 fine 30");
    for (int k = 0; k < 5; k++) begin
      aim(24, 6, 30.0, 1.0);
      cold_start(24, 0);
      wait_lock(150, cycles, gated);
      repeat (100) @(negedge clk_ref);
      case (k)
        0: begin kind = "1% slow"; stale_band = 6; stale_fine = fine_for(6, 0.99); end
        1: begin kind = "5% slow"; stale_band = 6; stale_fine = fine_for(6, 0.95); end
        2: begin kind = "5% fast"; stale_band = 6; stale_fine = fine_for(6, 1.05); end
        3: begin kind = "three bands fast"; stale_band = 9; stale_fine = 30.0; end
        default: begin kind = "three bands slow"; stale_band = 3; stale_fine = 30.0; end
      endcase
      write_register('h09, 24);
      write_register('h12, (1 << 15) | (stale_band << 10) | int'(stale_fine * 16.0));
      worst_high = 0.0;
      band_before = int'(band);
      fine_before = int'(fine);
      write_register('h00, 1 | (1 << 2));
      check(!clk_en && int'(band) == band_before && int'(fine) == fine_before && !mode,
            $sformatf("%s: clk_en high or the code moved on the edge of the CTRL write", kind));
      @(negedge clk_ref);
      check(!clk_en && dut.relocking, $sformatf("%s: no relock after the load", kind));
      low_cycles = 1;
      steps = 0;
      rail_cycles = 0;
      highest = 0;
      band_before = int'(band);
      while (!clk_en && low_cycles < 200) begin
        @(negedge clk_ref);
        if (int'(band) != band_before) steps++;
        band_before = int'(band);
        rail_cycles = fine == 0 || fine == 63 ? rail_cycles + 1 : 0;
        if (rail_cycles > highest) highest = rail_cycles;
        low_cycles++;
      end
      settle_time(100, 0.005, settled);
      $display("%s: clk_en low for %0d cycles, %0d band steps, within 0.5%% %0d cycles after the CTRL write, worst %.2f%% above target with clk_en high",
               kind, low_cycles, steps, low_cycles + settled, 100.0 * worst_high);
      check(clk_en && lock, $sformatf("%s: no clk_en or lock", kind));
      check(worst_high <= 0.01, $sformatf("%s: clock %.2f%% above target with clk_en high", kind, 100.0 * worst_high));
      check(low_cycles + settled <= 75, $sformatf("%s: relock took %0d cycles", kind, low_cycles + settled));
      if (k == 0)
        check(low_cycles == 13, $sformatf("%s: clk_en low for %0d cycles, expected 13", kind, low_cycles));
      if (k >= 3)
        check(steps >= 2 && highest <= 2, $sformatf("%s: %0d band steps, up to %0d cycles at a rail", kind, steps, highest));
    end

    // Hold lasting drops in fallback mode on the design ring and on one with
    // its base and fine span off the design values. Fine 50 is the highest
    // code of band 0 that the search at fine 9 keeps in band 0.
    for (int ring = 0; ring < 2; ring++) begin
      if (ring == 0) begin
        $display("Lasting drop at N = 16, band 0 fine 50, fallback: 5%% for 600 cycles");
        drop = 0.95;
        aim(16, 0, 50.0, 1.0);
        cold_start(16, 0);
      end else begin
        $display("Lasting drop at N = 20 with base 3.5 units and fine span 0.32, fallback: 15%% for 600 cycles");
        drop       = 0.85;
        base_units = 3.5;
        span       = 0.32;
        aim(20, 2, 36.0, 1.0);
        cold_start(20, 0);
      end
      kind = ring != 0 ? "off-design ring" : "design ring";
      wait_lock(150, cycles, gated);
      cycles = 0;
      while (!dut.droop_armed && cycles < 300) begin
        @(negedge clk_ref);
        cycles++;
      end
      check(lock && dut.droop_armed, $sformatf("%s: droop hold not armed %0d cycles after lock", kind, cycles));

      // Average the code over 64 cycles before the drop
      mean_total = 0.0;
      for (int k = 0; k < 64; k++) begin
        @(negedge clk_ref);
        mean_total += real'(dut.accumulator);
      end
      code_before   = mean_total / 64.0;
      expected_mean = int'(dut.hold_droop.reference);
      band_before   = int'(band);
      worst_high    = 0.0;
      scale         = scale * drop;
      highest       = 0;
      missed        = 0;
      steps         = 0;
      repeat (600) begin
        @(negedge clk_ref);
        if (int'(dut.accumulator) > highest) highest = int'(dut.accumulator);
        if (!lock || !clk_en) missed++;
        if (int'(band) != band_before) steps++;
      end
      read_register('h03, value);
      $display("%s: code at most %.2f fine codes above its mean before the drop, offset %.2f%%, STATUS 0x%04h",
               kind, (real'(highest) - code_before) / 16.0, 100.0 * offset(), value);
      check(dut.droop && value[15], $sformatf("%s: drop not held or STATUS[15] low", kind));
      check(real'(highest) <= code_before + 16.0,
            $sformatf("%s: code %0d more than one fine code above %.2f", kind, highest, code_before));
      check(worst_high <= 0.0, $sformatf("%s: clock %.2f%% above target with clk_en high", kind, 100.0 * worst_high));
      check(missed == 0, $sformatf("%s: lock or clk_en low for %0d cycles of the drop", kind, missed));
      check(steps == 0, $sformatf("%s: band stepped during the drop", kind));

      // Return the supply and restore the reference on the first fast error
      worst_high = 0.0;
      scale      = scale / drop;
      await_restore(cycles, fast_errors);
      check(int'(dut.accumulator) == expected_mean,
            $sformatf("%s: restored %0d, expected the reference %0d", kind, dut.accumulator, expected_mean));
      count_missed(100, missed);
      $display("%s: reference restored %0d cycles after the return, worst %.2f%% above target with clk_en high",
               kind, cycles, 100.0 * worst_high);
      check(fast_errors == 1 && !dut.droop, $sformatf("%s: restore after %0d fast errors", kind, fast_errors));
      check(worst_high <= 0.01, $sformatf("%s: drop return %.2f%% above target", kind, 100.0 * worst_high));
      check(missed == 0, $sformatf("%s: %0d cycles without lock or clk_en after the return", kind, missed));
    end
    base_units = 3.2;
    span       = 0.35;

    // Reach the top rail in tracking on a drift that the droop hold's reference
    // can follow, a ring slowing by one fine code every 8192 cycles
    for (int ring = 0; ring < 2; ring++) begin
      if (ring == 0) begin
        drift_n     = 16;
        drift_band  = 0;
        drift_start = 50.0;
      end else begin
        base_units  = 3.5;
        span        = 0.32;
        drift_n     = 20;
        drift_band  = 2;
        drift_start = 36.0;
      end
      kind = ring != 0 ? "off-design ring" : "design ring";
      $display("Top rail at N = %0d, %s, fallback: one fine code slower every 8192 cycles from band %0d fine %.0f",
               drift_n, kind, drift_band, drift_start);
      aim(drift_n, drift_band, drift_start, 1.0);
      cold_start(drift_n, 0);
      wait_lock(150, cycles, gated);
      cycles = 0;
      while (!dut.droop_armed && cycles < 300) begin
        @(negedge clk_ref);
        cycles++;
      end
      check(lock && dut.droop_armed && int'(band) == drift_band,
            $sformatf("%s: band %0d, droop hold armed %0d", kind, band, dut.droop_armed));

      // Drift until the band steps
      worst_high     = 0.0;
      band_before    = int'(band);
      rail_cycles    = 0;
      held_cycles    = 0;
      missed         = 0;
      steps          = 0;
      bad_steps      = 0;
      step_cycles    = 0;
      last_reference = int'(dut.hold_droop.reference);
      cycles         = 0;
      while (int'(band) == band_before && cycles < 300000) begin
        aim(drift_n, drift_band, drift_start + real'(cycles) / 8192.0, 1.0);
        @(negedge clk_ref);
        cycles++;
        step_cycles++;
        if (int'(band) == band_before) rail_cycles = fine == 63 ? rail_cycles + 1 : 0;
        if (dut.droop) held_cycles++;
        if (!lock || !clk_en) missed++;
        if (dut.droop_armed && int'(dut.hold_droop.reference) != last_reference) begin
          steps++;
          if (magnitude(real'(int'(dut.hold_droop.reference) - last_reference)) != 1.0 || (steps > 1 && step_cycles < 256))
            bad_steps++;
          last_reference = int'(dut.hold_droop.reference);
          step_cycles    = 0;
        end
      end
      $display("%s: band %0d to %0d after %0d cycles, %0d cycles at the top rail, %0d reference steps, %0d cycles held",
               kind, band_before, band, cycles, rail_cycles, steps, held_cycles);
      check(int'(band) == band_before + 1, $sformatf("%s: no band step up", kind));
      check(rail_cycles >= 64 && rail_cycles <= 66, $sformatf("%s: band step after %0d cycles at the rail", kind, rail_cycles));
      check(held_cycles == 0 && bad_steps == 0,
            $sformatf("%s: %0d cycles held, %0d reference steps not one LSB after four stores", kind, held_cycles, bad_steps));
      check(missed == 0, $sformatf("%s: lock or clk_en low for %0d cycles of the drift", kind, missed));
      settle_time(150, 0.005, settled);
      $display("%s: within 0.5%% %0d cycles after the step, worst %.2f%% above target with clk_en high",
               kind, settled, 100.0 * worst_high);
      check(lock && clk_en && !lol, $sformatf("%s: lock, clk_en or lol changed by the band step", kind));
      check(worst_high <= 0.01, $sformatf("%s: clock %.2f%% above target with clk_en high", kind, 100.0 * worst_high));
      check(settled < 150, $sformatf("%s: no relock after the band step", kind));
    end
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

    // Droop in adaptive mode, held at most one fine code above the stored mean
    $display("Droop at N = 16, adaptive: 8%% drop for 100 cycles, then for 600");
    aim(16, 0, 50.0, 1.0);
    cold_start(16, 1);
    wait_lock(150, cycles, gated);
    repeat (200) @(negedge clk_ref);
    read_register('h11, stored);
    check(stored[15] && dut.droop_armed, "no code stored before the droop");
    band_before = int'(band);
    for (int lasting = 0; lasting < 2; lasting++) begin
      kind = lasting != 0 ? "lasting" : "short";
      read_register('h11, stored);
      expected_mean = int'(dut.hold_droop.reference);
      trips_before  = sense_trips;
      scale  = scale * 0.92;
      supply = supply - 0.09;
      highest = 0;
      missed = 0;
      store_count = 0;
      repeat (lasting != 0 ? 600 : 100) begin
        @(negedge clk_ref);
        if (int'(dut.accumulator) > highest) highest = int'(dut.accumulator);
        if (!lock || !clk_en) missed++;
        if (dut.store) store_count++;
      end
      read_register('h03, value);
      read_register('h11, word);
      $display("%s droop: code at most %.2f fine codes above the mean, STATUS 0x%04h",
               kind, real'(highest - expected_mean) / 16.0, value);
      check(dut.droop && value[15], "droop not held or STATUS[15] low");
      check(highest <= expected_mean + 16, $sformatf("code %0d above the mean %0d", highest, expected_mean));
      check(missed == 0, $sformatf("lock or clk_en low for %0d cycles of the droop", missed));
      check(store_count == 0 && word == stored, "code stored during the droop");
      check(int'(band) == band_before, "band stepped during the droop");

      // Return the supply and restore the mean on the first fast error
      worst_high = 0.0;
      scale  = scale / 0.92;
      supply = supply + 0.09;
      await_restore(cycles, fast_errors);
      check(int'(dut.accumulator) == expected_mean, $sformatf("restored %0d, expected the mean %0d", dut.accumulator, expected_mean));
      count_missed(100, missed);
      $display("%s droop: mean restored %0d cycles after the return, worst %.2f%% above target with clk_en high",
               kind, cycles, 100.0 * worst_high);
      check(fast_errors == 1 && !dut.droop, $sformatf("restore after %0d fast errors", fast_errors));
      check(worst_high <= 0.01, $sformatf("droop return: clock %.2f%% above target", 100.0 * worst_high));
      check(missed == 0 && !dut.droop, $sformatf("after the return: %0d cycles without lock or clk_en", missed));
      check(sense_trips == trips_before, $sformatf("%s droop: %0d supply rises taken at the return to the sampled supply", kind, sense_trips - trips_before));
    end

    // A load forgets the mean until the next store
    $display("Droop hold after a load, N = 16, adaptive");
    write_register('h00, 1 | (1 << 2) | 2);
    write_register('h00, 1 | 2);
    @(negedge clk_ref);
    check(!dut.droop_armed, "droop hold armed after a load");
    cycles = 0;
    while (!dut.droop_armed && cycles < 300) begin
      @(negedge clk_ref);
      cycles++;
    end
    $display("droop hold armed %0d cycles after the load", cycles);
    check(dut.droop_armed && cycles >= 64, $sformatf("droop hold armed %0d cycles after the load", cycles));


    // Supply return after a lock at a low supply, and a rise during a relock
    $display("Supply return after a lock 90 mV low, N = 16, adaptive: 90 mV and 4%% faster over 25 cycles");
    aim(16, 0, 50.0, 1.0);
    supply = 1.71;
    cold_start(16, 1);
    wait_lock(150, cycles, gated);
    repeat (200) @(negedge clk_ref);
    check(lock && clk_en, "supply return: no lock at the low supply");
    worst_high    = 0.0;
    trips_before  = sense_trips;
    rearms_before = sense_rearms;
    fork
      ramp_supply(0.09, 0.04, 25);
      count_gated(400, low_cycles);
    join
    read_register('h04, value);
    $display("supply return: %0d rises taken, %0d proofs restarted, clk_en low %0d cycles, worst %.2f%% above target with clk_en high, offset %.2f%%",
             sense_trips - trips_before, sense_rearms - rearms_before, low_cycles, 100.0 * worst_high, 100.0 * offset());
    check(sense_trips > trips_before, "supply return: no rise taken");
    check(sense_rearms > rearms_before, "supply return: no proof restarted by a later rise");
    check(worst_high <= 0.01, $sformatf("supply return: clock %.2f%% above target", 100.0 * worst_high));
    check(lock && clk_en && magnitude(offset()) <= 0.005, "supply return: no relock at the new supply");
    check(value[8], "STATE[8] low after a supply rise");
    write_register('h04, 1 << 8);
    read_register('h04, value);
    check(!value[8], "STATE[8] not cleared by writing one to it");

    $display("Supply rise of 20 mV during a relock onto level 2, N = 16, adaptive");
    read_register('h11, word);
    write_register('h0A, 16);
    write_register('h15, word);
    worst_high    = 0.0;
    trips_before  = sense_trips;
    rearms_before = sense_rearms;
    write_register('h00, 1 | (2 << 2) | 2);
    repeat (3) @(negedge clk_ref);
    fork
      ramp_supply(0.02, 0.01, 4);
      count_gated(300, low_cycles);
    join
    $display("rise in a relock: %0d rises taken, %0d proofs restarted, clk_en low %0d cycles, worst %.2f%% above target with clk_en high",
             sense_trips - trips_before, sense_rearms - rearms_before, low_cycles, 100.0 * worst_high);
    check(sense_rearms > rearms_before, "rise in a relock: proof not restarted");
    check(worst_high <= 0.01, $sformatf("rise in a relock: clock %.2f%% above target", 100.0 * worst_high));
    check(lock && clk_en && magnitude(offset()) <= 0.005, "rise in a relock: no relock");
    write_register('h00, 2);
    supply = 1.8;

    // A sense that trips at a steady supply stops the watch, and the loop runs on
    $display("Sense tripping at every comparison, N = 16, adaptive");
    sense_threshold = -0.001;
    trips_before    = sense_trips;
    cold_start(16, 1);
    cycles = 0;
    while (!dut.sense_stuck && cycles < 1000) begin
      @(negedge clk_ref);
      cycles++;
    end
    low_cycles = 0;
    while (!(lock && clk_en) && low_cycles < 100) begin
      @(negedge clk_ref);
      low_cycles++;
    end
    count_missed(200, missed);
    read_register('h04, value);
    $display("watch stopped after %0d rises, %0d cycles after enable, clk_en back %0d cycles later, then %0d of 200 cycles without lock or clk_en, STATE 0x%04h",
             sense_trips - trips_before, cycles, low_cycles, missed, value);
    check(value[9] && sense_trips - trips_before == 64, $sformatf("watch not stopped after 64 rises (%0d)", sense_trips - trips_before));
    check(missed == 0, $sformatf("stopped watch: %0d cycles without lock or clk_en", missed));
    sense_threshold = 0.003;
    write_register('h04, 1 << 9);
    read_register('h04, value);
    repeat (4) @(negedge clk_ref);
    check(!value[9] && sense_arm, "STATE[9] not cleared, or the watch not armed again, by writing one to it");
    write_register('h00, 2);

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

    // Search again every 256 cycles while cal_fail stands, and clear it at lock
    $display("cal_fail at N = 32 beyond reach, then the ring speeds up");
    aim(32, 15, 63.0, 0.97);
    cold_start(32, 0);
    wait_lock(80, cycles, gated);
    check(cal_fail && int'(dut.state) == FAILED, "N 32 out of reach: no cal_fail");
    retries = 0;
    retry_start = 0;
    missed = 0;
    for (int k = 0; k < 600; k++) begin
      @(negedge clk_ref);
      if (clk_en) missed++;
      if (int'(dut.state) == SEARCH && retry_start == 0) retry_start = k + 1;
      if (int'(dut.state) == SEARCH && int'(dut.control.search_bit) == 3 && int'(dut.control.timer) == 0) retries++;
    end
    $display("first search again %0d cycles after cal_fail, %0d searches in 600 cycles", retry_start, retries);
    check(retry_start >= 250 && retry_start <= 260, $sformatf("first search again after %0d cycles", retry_start));
    check(retries == 2 && cal_fail && missed == 0, $sformatf("%0d searches, cal_fail %0d, %0d cycles with clk_en high", retries, cal_fail, missed));
    aim(32, 15, 50.0, 1.0);
    cycles = 0;
    while (!lock && cycles < 400) begin
      @(negedge clk_ref);
      if (clk_en) missed++;
      cycles++;
    end
    $display("lock %0d cycles after the ring speeds up, cal_fail %0d", cycles, cal_fail);
    check(lock && missed == 0, $sformatf("no lock after the ring speeds up, or clk_en high with cal_fail, %0d", missed));
    @(negedge clk_ref);
    check(!cal_fail, "cal_fail still high after lock");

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

    // Run band 0 fine 0 3% fast at N = 16, once briefly and once long enough
    // for the rail rule to raise lol and for the search to fail
    for (int lasting = 0; lasting < 2; lasting++) begin
      kind = lasting != 0 ? "lasting fast floor" : "short fast floor";
      $display("Fast floor at N = 16, fallback: band 0 fine 0 3%% fast for %0d cycles, then the target at fine 5",
               lasting != 0 ? 400 : 40);
      aim(16, 0, 4.0, 1.0);
      cold_start(16, 0);
      wait_lock(150, cycles, gated);
      repeat (200) @(negedge clk_ref);
      check(lock && clk_en && band == 0, $sformatf("%s: lock %0d, clk_en %0d, band %0d before the rise", kind, lock, clk_en, band));

      // Wait for the floor, then for clk_en to fall
      aim(16, 0, 0.0, 1.03);
      cycles = 0;
      while (!(band == 0 && dut.accumulator == 0) && cycles < 100) begin
        @(negedge clk_ref);
        cycles++;
      end
      low_cycles = 0;
      while (clk_en && low_cycles < 40) begin
        @(negedge clk_ref);
        low_cycles++;
      end
      $display("%s: floor reached %0d cycles after the rise, clk_en low %0d cycles later", kind, cycles, low_cycles);
      check(band == 0 && !clk_en && dut.floor_blocked && low_cycles <= 20,
            $sformatf("%s: clk_en %0d, %0d cycles after the floor", kind, clk_en, low_cycles));

      // Keep clk_en low, and the droop hold unarmed while the block stands
      missed = 0;
      steps  = 0;
      repeat (lasting != 0 ? 400 : 40) begin
        @(negedge clk_ref);
        if (clk_en) missed++;
        if (dut.floor_blocked && dut.droop_armed) steps++;
      end
      $display("%s: state %0d, lol %0d, cal_fail %0d, block %0d", kind, dut.state, lol, cal_fail, dut.floor_blocked);
      check(missed == 0, $sformatf("%s: clk_en high for %0d cycles", kind, missed));
      check(steps == 0, $sformatf("%s: droop hold armed for %0d cycles of the block", kind, steps));

      // Slow the ring until the target lies at fine 5
      aim(16, 0, 5.0, 1.0);
      worst_high = 0.0;
      cycles     = 0;
      while (!clk_en && cycles < 600) begin
        @(negedge clk_ref);
        cycles++;
      end
      repeat (100) @(negedge clk_ref);
      $display("%s: clk_en %0d, %0d cycles after the ring slowed, worst %.2f%% above target with clk_en high",
               kind, clk_en, cycles, 100.0 * worst_high);
      check(clk_en && lock, $sformatf("%s: clk_en high again after the ring slowed", kind),
            $sformatf("clk_en %0d, lock %0d, block %0d after %0d cycles", clk_en, lock, dut.floor_blocked, cycles));
      check(worst_high <= 0.01, $sformatf("%s: clock %.2f%% above target with clk_en high", kind, 100.0 * worst_high));
    end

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
