// Gain schedule and band step testbench

`timescale 1ns / 1ps

module schedule_tb;

  import bench_checks::*;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              clear = 1'b0;
  logic              restart = 1'b0;
  logic              arm = 1'b0;
  logic              settled = 1'b0;
  logic              error_valid = 1'b0;
  logic signed [6:0] sum = '0;
  logic              pass = 1'b0;
  logic [5:0]        ratio = 6'd32;
  logic [7:0]        gain;
  logic [1:0]        level;
  logic              tracking;
  logic [3:0]        band = '0;
  logic [9:0]        landing_up, landing_down;

  initial forever #20 clk = ~clk;

  gain_schedule schedule (
    .clk(clk), .rst_n(rst_n), .clear(clear), .restart(restart), .arm(arm), .settled(settled),
    .error_valid(error_valid), .sum(sum), .pass(pass), .ratio(ratio),
    .acquire_shift(3'd6), .middle_shift(3'd4), .track_shift(3'd2), .threshold(4'd3),
    .gain(gain), .level(level), .tracking(tracking)
  );

  band_step_table steps (.band(band), .landing_up(landing_up), .landing_down(landing_down));

  // Apply one error and check the gain used with it and the level after it
  task automatic feed(input int value, input bit passed, input int expected_level, input string what);
    sum         = 7'(value);
    pass        = passed;
    error_valid = 1'b1;
    #1;
    check(int'(schedule.level_next) == expected_level,
          $sformatf("%s: level %0d, expected %0d", what, schedule.level_next, expected_level));
    @(posedge clk);
    #1;
    error_valid = 1'b0;
    pass        = 1'b0;
    @(negedge clk);
  endtask

  // Ring core current in band units: base 3.2, fine span 0.35 (4 + b)
  function automatic real current(input int b, input real x);
    return 3.2 + real'(b) + 0.35 * (4.0 + real'(b)) * x / 63.0;
  endfunction

  function automatic real equal_code(input int b, input real i);
    return 63.0 * (i - 3.2 - real'(b)) / (0.35 * (4.0 + real'(b)));
  endfunction

  initial begin
    real ideal, slack, exact, landed;

    $display("Gain schedule and band steps");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // Compare Ki with 64/N, 16/N and 4/N at every N
    $display("Gains at N = 16 to 32");
    // Hold a restart so that the level register stays put during the sweep
    restart = 1'b1;
    for (int n = 16; n <= 32; n++) begin
      ratio = 6'(n);
      for (int l = 0; l < 3; l++) begin
        sum         = l == 0 ? 7'sd5 : 7'sd0;
        pass        = l == 2;
        error_valid = 1'b1;
        #1;
        ideal = 16.0 * real'(l == 0 ? 64 : l == 1 ? 16 : 4) / real'(n);
        // Allow the rounding of 4096/N and of the shifted product
        slack = 0.5 + real'(1 << (l == 0 ? 6 : l == 1 ? 4 : 2)) / 512.0;
        check(real'(gain) >= ideal - slack && real'(gain) <= ideal + slack,
              $sformatf("N %0d level %0d: Ki %0d/16, expected %.2f/16", n, l, gain, ideal));
        if (n == 16 || n == 32)
          check(int'(gain) == int'(ideal), $sformatf("N %0d level %0d: Ki %0d/16 not exact", n, l, gain));
        error_valid = 1'b0;
        pass        = 1'b0;
      end
    end
    ratio   = 6'd24;
    restart = 1'b0;

    // Step through the levels
    $display("Level sequence");
    @(negedge clk);
    check(level == 2'd1 && !tracking, "level after reset");
    feed(1, 1'b0, 1, "small sum");
    feed(3, 1'b0, 0, "sum of 3");
    feed(-5, 1'b0, 0, "sum of -5");
    feed(2, 1'b0, 1, "sum back to 2");
    feed(1, 1'b1, 2, "lock test passed");
    check(tracking, "tracking after the lock test");
    feed(-1, 1'b0, 2, "sum of -1 in tracking");
    feed(2, 1'b0, 1, "sum of 2 in tracking");
    feed(1, 1'b0, 1, "back within one without the lock test");
    feed(0, 1'b1, 2, "lock test passed again");
    feed(-3, 1'b0, 0, "sum of -3 in tracking");
    feed(0, 1'b0, 1, "settled again without the lock test");
    feed(0, 1'b1, 2, "lock test passed again");
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    check(level == 2'd1 && !tracking, "level after a restart");

    // Hold the intermediate gain for 48 errors after an arm
    $display("Approach after a relock load");
    arm     = 1'b1;
    restart = 1'b1;
    @(negedge clk);
    arm     = 1'b0;
    restart = 1'b0;
    feed(1, 1'b1, 1, "lock test with a sum of 1 while approaching");
    feed(2, 1'b0, 1, "sum of 2 while approaching");
    feed(0, 1'b1, 1, "lock test with a sum of 0 while approaching");
    feed(-1, 1'b1, 1, "lock test with a sum of -1 while approaching");
    feed(-5, 1'b0, 0, "sum of -5 while approaching");
    for (int k = 5; k < 47; k++)
      feed(k % 3 - 1, 1'b1, 1, $sformatf("lock test %0d errors after the arm", k + 1));
    feed(1, 1'b1, 2, "lock test 48 errors after the arm ends the approach");
    feed(1, 1'b0, 2, "sum of 1 in tracking");
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    feed(1, 1'b1, 2, "lock test with a sum of 1 after a plain restart");

    // Count only errors, and let the approach wait for the lock test once over
    arm     = 1'b1;
    restart = 1'b1;
    @(negedge clk);
    arm     = 1'b0;
    restart = 1'b0;
    repeat (60) @(negedge clk);
    feed(-1, 1'b1, 1, "lock test 60 cycles without errors after the arm");
    for (int k = 1; k < 47; k++)
      feed(0, 1'b0, 1, $sformatf("sum of 0 without the lock test %0d errors after the arm", k + 1));
    feed(0, 1'b0, 1, "sum of 0 without the lock test 48 errors after the arm");
    feed(2, 1'b0, 1, "sum of 2 after the approach is over");
    feed(-1, 1'b1, 2, "lock test after the approach is over");

    // Start the count again on a second arm, but not on a plain restart
    arm     = 1'b1;
    restart = 1'b1;
    @(negedge clk);
    arm     = 1'b0;
    restart = 1'b0;
    for (int k = 0; k < 30; k++)
      feed(0, 1'b1, 1, $sformatf("lock test %0d errors after the first arm", k + 1));
    arm     = 1'b1;
    restart = 1'b1;
    @(negedge clk);
    arm     = 1'b0;
    restart = 1'b0;
    for (int k = 0; k < 20; k++)
      feed(0, 1'b1, 1, $sformatf("lock test %0d errors after the second arm", k + 1));
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    for (int k = 20; k < 47; k++)
      feed(0, 1'b1, 1, $sformatf("lock test %0d errors after the second arm and a restart", k + 1));
    feed(0, 1'b1, 2, "lock test 48 errors after the second arm");

    // A clear ends the approach
    arm     = 1'b1;
    restart = 1'b1;
    @(negedge clk);
    arm     = 1'b0;
    restart = 1'b0;
    feed(-1, 1'b1, 1, "lock test with a sum of -1 while approaching");
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    check(level == 2'd1, "level after a clear");
    feed(1, 1'b1, 2, "lock test with a sum of 1 after a clear ends the approach");

    // Keep the loop off acquisition while clk_en is high
    $display("Settled loop");
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    settled = 1'b1;
    feed(6, 1'b0, 1, "large sum with clk_en high");
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    feed(-6, 1'b0, 1, "large sum after a restart with clk_en high");
    settled = 1'b0;
    feed(6, 1'b0, 0, "large sum with clk_en low");
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;

    // Compare each landing code with the equal-current code
    $display("Band step landing codes");
    for (int b = 0; b < 16; b++) begin
      band = 4'(b);
      #1;
      if (b < 15) begin
        exact  = equal_code(b + 1, current(b, 63.0));
        landed = real'(landing_up) / 16.0;
        $display("band %0d up: equal current at %.2f, landing %.2f", b, exact, landed);
        check(landed <= exact - 1.5 && landed >= exact - 2.5,
              $sformatf("band %0d up: landing %.2f against %.2f", b, landed, exact));
        check(current(b + 1, landed) < current(b, 63.0), $sformatf("band %0d up lands high", b));
      end
      if (b > 0) begin
        exact  = equal_code(b - 1, current(b, 0.0));
        landed = real'(landing_down) / 16.0;
        $display("band %0d down: equal current at %.2f, landing %.2f", b, exact, landed);
        check(landed <= exact - 1.5 && landed >= exact - 2.5,
              $sformatf("band %0d down: landing %.2f against %.2f", b, landed, exact));
        check(current(b - 1, landed) < current(b, 0.0), $sformatf("band %0d down lands high", b));
      end
    end

    finish_checks();
  end

endmodule
