// Frequency detector testbench

`timescale 1ps / 1fs

module detector_tb;

  import bench_checks::*;

  localparam realtime REF_PERIOD = 40000.0;
  localparam int      HISTORY    = 256;
  localparam int      SAMPLES    = 120;

  // Bench state
  realtime osc_period;
  realtime counter_delay;
  realtime johnson_skew;
  logic    ring_on = 1'b0;
  logic    divider_rst_n = 1'b0;
  logic    rst_n = 1'b0;
  logic    restart = 1'b0;
  logic    force_invalid = 1'b0;
  logic [3:0] divider_start = 4'b0000;

  logic       clk_ref = 1'b0;
  logic       osc = 1'b0;
  logic [3:0] j;
  logic       j3_late = 1'b0;
  logic [3:0] j_seen = 4'b0000;
  logic [3:0] j_sample;
  int         osc_cycles = 0;

  int         edge_index = 0;
  int         count_at [HISTORY];
  int         error_at [HISTORY];
  logic       valid_at [HISTORY];
  logic       fault_at [HISTORY];

  // Reference clock
  initial forever #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  // Ring oscillator
  initial forever begin
    wait (ring_on);
    #(osc_period / 2) osc = 1'b1;
    #(osc_period / 2) osc = 1'b0;
  end

  // Johnson divide-by-8
  always @(posedge osc or negedge divider_rst_n)
    if (!divider_rst_n)
      j <= divider_start;
    else
      j <= {j[2:0], ~j[3]};

  always @(posedge osc)
    osc_cycles <= osc_cycles + 1;

  // Delay the counter clock by the clock-to-output delay
  always @(posedge j[3]) j3_late <= #(counter_delay) 1'b1;
  always @(negedge j[3]) j3_late <= #(counter_delay) 1'b0;

  // Delay the sampled Johnson state by up to one cycle
  for (genvar i = 0; i < 4; i++) begin : skew_line
    always @(posedge j[i]) j_seen[i] <= #(johnson_skew) 1'b1;
    always @(negedge j[i]) j_seen[i] <= #(johnson_skew) 1'b0;
  end

  assign j_sample = force_invalid ? 4'b0101 : j_seen;

  // Detector front end as wired in the top
  logic       reset_ref_n, reset_rise_n, reset_fall_n;
  logic       j3_late_inverted;
  logic [5:0] rise_gray, fall_gray, rise_gray_sync, fall_gray_sync;
  logic [3:0] johnson_sync;
  logic signed [9:0] error;
  logic       error_valid, code_fault;
  logic [5:0] ratio;

  assign j3_late_inverted = ~j3_late;

  synchroniser reset_ref_sync  (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(reset_ref_n));
  synchroniser reset_rise_sync (.clk(j3_late), .rst_n(rst_n), .d(1'b1), .q(reset_rise_n));
  synchroniser reset_fall_sync (.clk(j3_late_inverted), .rst_n(rst_n), .d(1'b1), .q(reset_fall_n));
  gray_counter rise_counter (.clk(j3_late), .rst_n(reset_rise_n), .count_gray(rise_gray));
  gray_counter fall_counter (.clk(j3_late_inverted), .rst_n(reset_fall_n), .count_gray(fall_gray));
  synchroniser #(.WIDTH(6)) rise_sync (.clk(clk_ref), .rst_n(reset_ref_n), .d(rise_gray), .q(rise_gray_sync));
  synchroniser #(.WIDTH(6)) fall_sync (.clk(clk_ref), .rst_n(reset_ref_n), .d(fall_gray), .q(fall_gray_sync));
  synchroniser #(.WIDTH(4)) johnson_sync_flops (.clk(clk_ref), .rst_n(reset_ref_n), .d(j_sample), .q(johnson_sync));

  frequency_detector detector (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .rise_gray(rise_gray_sync), .fall_gray(fall_gray_sync),
    .johnson(johnson_sync), .ratio(ratio), .restart(restart),
    .error(error), .error_valid(error_valid), .code_fault(code_fault)
  );

  // Record the true count at each edge and the detector output after it
  always @(posedge clk_ref) begin
    edge_index <= edge_index + 1;
    if (edge_index < HISTORY)
      count_at[edge_index] <= osc_cycles;
  end

  always @(negedge clk_ref)
    if (edge_index > 0 && edge_index <= HISTORY) begin
      error_at[edge_index-1] <= int'(error);
      valid_at[edge_index-1] <= error_valid;
      fault_at[edge_index-1] <= code_fault;
    end

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  // Run one case and return the deviations from the true count
  task automatic run_case(
    input  int      n,
    input  real     cycles_per_ref,
    input  real     delay_fraction,
    input  real     skew_fraction,
    input  real     start_fraction,
    input  int      invalid_at,
    output int      worst_error,
    output int      sum_deviation,
    output int      valid_count,
    output int      eight_count,
    output int      fault_count,
    output int      load_edge
  );
    int first, last, sum, expected;

    ring_on       = 1'b0;
    rst_n         = 1'b0;
    divider_rst_n = 1'b0;
    ratio         = 6'(n);

    // Change the delays only once the delay lines have drained
    repeat (2) @(posedge clk_ref);
    osc_period    = REF_PERIOD / cycles_per_ref;
    counter_delay = delay_fraction * osc_period;
    johnson_skew  = skew_fraction * osc_period;
    repeat (2) @(posedge clk_ref);

    // Release the divider and the counters with the ring stopped
    #1234.37 divider_rst_n = 1'b1;
    rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);

    // Clear the edge index away from the posedge that advances it
    @(negedge clk_ref) edge_index = 0;
    #(start_fraction * 8.0 * osc_period + 0.37) ring_on = 1'b1;

    // Restart the count difference as a code load does
    repeat (8) @(posedge clk_ref);
    @(negedge clk_ref) restart = 1'b1;
    @(negedge clk_ref) restart = 1'b0;
    load_edge = edge_index - 1;

    for (int k = 0; k < SAMPLES; k++) begin
      if (invalid_at > 0 && k == invalid_at)
        force_invalid = 1'b1;
      @(negedge clk_ref);
      force_invalid = 1'b0;
    end
    ring_on = 1'b0;

    // Compare each error with the counted cycles
    worst_error   = 0;
    valid_count   = 0;
    eight_count   = 0;
    fault_count   = 0;
    first         = -1;
    last          = -1;
    sum           = 0;
    for (int e = load_edge; e < edge_index - 1; e++) begin
      if (fault_at[e])
        fault_count++;
      if (!valid_at[e])
        continue;
      expected = n - (count_at[e-2] - count_at[e-3]);
      if (magnitude(error_at[e] - expected) > worst_error)
        worst_error = magnitude(error_at[e] - expected);
      if (magnitude(error_at[e] - expected) == 8)
        eight_count++;
      if (first < 0)
        first = e;
      last = e;
      valid_count++;
      sum += error_at[e];
    end
    if (first < 0)
      sum_deviation = 999;
    else
      sum_deviation = magnitude(sum - (n * (last - first + 1) - (count_at[last-2] - count_at[first-3])));
  endtask

  // Sweep points
  int  n_values    [3] = '{17, 24, 32};
  real offsets     [3] = '{0.0, 0.4, -0.3};
  real lags        [4] = '{0.0, 0.2, 0.4, 0.6};
  real skews       [3] = '{0.0, 0.5, 0.95};
  int  high_states [4] = '{15, 14, 12, 8};
  real trial_lags  [6] = '{1.0, 1.5, 2.0, 2.5, 2.7, 3.5};

  // Fastest band-search trial, 1.76 GHz against the 25 MHz reference
  localparam real TRIAL_CYCLES = 70.4;

  initial begin
    int worst, sum_dev, valid, eights, faults, load_edge;
    int group_worst, group_sum, group_count;
    real start;

    $display("Frequency detector against the counted oscillator");

    // Sweep N, frequency, the counts' lag behind the sampled Johnson bits,
    // the Johnson skew and the reference phase. The counter delay is the lag
    // plus the skew, because the flow keeps the counts behind the Johnson bits.
    foreach (n_values[a]) foreach (offsets[b]) foreach (lags[c]) foreach (skews[d]) begin
      group_worst = 0;
      group_sum   = 0;
      group_count = 0;
      for (int s = 0; s < 32; s++) begin
        start = real'(s) / 32.0;
        run_case(n_values[a], real'(n_values[a]) + offsets[b], lags[c] + skews[d], skews[d], start, 0,
                 worst, sum_dev, valid, eights, faults, load_edge);
        if (worst > group_worst) group_worst = worst;
        if (sum_dev > group_sum) group_sum = sum_dev;
        group_count++;
        check(valid == SAMPLES - 4 && valid_at[load_edge + 4] && !valid_at[load_edge + 3],
              $sformatf("N %0d phase %0d: %0d errors, first at load + 4 expected", n_values[a], s, valid));
        check(skews[d] == 0.0 ? worst == 0 : worst <= 1,
              $sformatf("N %0d offset %.1f lag %.1f skew %.2f phase %0d: error off by %0d",
                        n_values[a], offsets[b], lags[c], skews[d], s, worst));
        check(sum_dev <= 1,
              $sformatf("N %0d offset %.1f lag %.1f skew %.2f phase %0d: sum off by %0d",
                        n_values[a], offsets[b], lags[c], skews[d], s, sum_dev));
        check(faults == 0, $sformatf("N %0d phase %0d: code fault without cause", n_values[a], s));
      end
      $display("N %0d, ring at N %s %.1f, counts %.1f behind, Johnson skew %.2f: %0d phases, worst error off by %0d, sum off by %0d",
               n_values[a], offsets[b] < 0.0 ? "-" : "+", offsets[b] < 0.0 ? -offsets[b] : offsets[b],
               lags[c], skews[d], group_count, group_worst, group_sum);
    end

    // Lag the counts behind the Johnson bits as far as the routed logic does
    // at the slow corner (1.4 ns, 2.5 cycles at 1.76 GHz) and a little beyond
    $display("Counts lagging the Johnson bits at the fastest trial");
    foreach (trial_lags[c]) begin
      group_worst = 0;
      group_sum   = 0;
      for (int s = 0; s < 32; s++) begin
        start = real'(s) / 32.0;
        run_case(32, TRIAL_CYCLES, trial_lags[c], 0.0, start, 0,
                 worst, sum_dev, valid, eights, faults, load_edge);
        if (worst > group_worst) group_worst = worst;
        if (sum_dev > group_sum) group_sum = sum_dev;
        check(valid == SAMPLES - 4, $sformatf("trial, lag %.1f phase %0d: %0d errors", trial_lags[c], s, valid));
        check(worst == 0, $sformatf("trial, lag %.1f phase %0d: error off by %0d", trial_lags[c], s, worst));
        check(sum_dev == 0, $sformatf("trial, lag %.1f phase %0d: sum off by %0d", trial_lags[c], s, sum_dev));
        check(faults == 0, $sformatf("trial, lag %.1f phase %0d: code fault without cause", trial_lags[c], s));
      end
      $display("ring at %.1f cycles a reference period, counts %.1f cycles (%.2f ns) behind: 32 phases, worst error off by %0d, sum off by %0d",
               TRIAL_CYCLES, trial_lags[c], trial_lags[c] * REF_PERIOD / TRIAL_CYCLES / 1000.0, group_worst, group_sum);
    end

    // Force one invalid Johnson sample
    $display("Invalid Johnson sample");
    foreach (n_values[a]) begin
      run_case(n_values[a], real'(n_values[a]) + 0.4, 0.8, 0.5, 0.3, 40,
               worst, sum_dev, valid, eights, faults, load_edge);
      $display("N %0d: %0d errors of %0d samples, %0d code fault, worst error off by %0d",
               n_values[a], valid, SAMPLES - 4, faults, worst);
      check(faults == 1, $sformatf("N %0d: code fault count %0d", n_values[a], faults));
      check(valid == SAMPLES - 6, $sformatf("N %0d: %0d errors after an invalid sample", n_values[a], valid));
      check(worst <= 1, $sformatf("N %0d: error off by %0d after an invalid sample", n_values[a], worst));
    end

    // Start a divider without reset with j[3] high
    $display("Divider started with j[3] high");
    foreach (n_values[a]) foreach (offsets[b]) begin
      if (offsets[b] < 0.0)
        continue;
      foreach (high_states[h]) begin
        divider_start = 4'(high_states[h]);
        run_case(n_values[a], real'(n_values[a]) + offsets[b], 0.3, 0.0, 0.3, 0,
                 worst, sum_dev, valid, eights, faults, load_edge);
        $display("N %0d, ring at N + %.1f, start %b: %0d of %0d errors off by 8, worst off by %0d, sum off by %0d",
                 n_values[a], offsets[b], divider_start, eights, valid, worst, sum_dev);
        check(worst == 0 || worst == 8, $sformatf("N %0d start %b: error off by %0d", n_values[a], divider_start, worst));
        check(sum_dev <= 8, $sformatf("N %0d start %b: sum off by %0d", n_values[a], divider_start, sum_dev));
      end
    end
    divider_start = 4'b0000;

    finish_checks();
  end

endmodule
