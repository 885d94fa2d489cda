// VALTIC loop controller

module valtic_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [3:0]  j,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [3:0]  band,
  output logic [5:0]  fine,
  output logic        mode,
  output logic        en,
  output logic        clk_en,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail
);

  localparam int COUNT_WIDTH = 6;
  localparam int ERROR_WIDTH = 10;

  logic                          reset_ref_n;
  logic                          reset_rise_n;
  logic                          reset_fall_n;
  logic                          j3_inverted;
  logic [COUNT_WIDTH-1:0]        rise_gray;
  logic [COUNT_WIDTH-1:0]        fall_gray;
  logic [COUNT_WIDTH-1:0]        rise_gray_sync;
  logic [COUNT_WIDTH-1:0]        fall_gray_sync;
  logic [3:0]                    johnson_sync;

  logic                          enable;
  logic [2:0]                    level;
  logic [2:0]                    acquire_shift;
  logic [2:0]                    middle_shift;
  logic [2:0]                    track_shift;
  logic [3:0]                    threshold;
  logic [5:0]                    search_fine;
  logic [5:0]                    ratio;
  logic [5:0]                    ratio_last;
  logic                          ratio_changed;
  logic                          code_valid;
  logic [3:0]                    code_band;
  logic [9:0]                    code_fine;

  logic                          running;
  logic                          load;
  logic                          band_step;
  logic [9:0]                    load_value;
  logic                          lock_clear;
  logic                          restart;
  logic                          tracking;
  logic [1:0]                    gain_level;
  logic [7:0]                    gain;
  logic [9:0]                    accumulator;
  logic signed [6:0]             error_sum;
  logic                          lock_pass;
  logic                          lock_holding;
  logic                          droop;
  logic [2:0]                    state;
  logic [9:0]                    landing_up;
  logic [9:0]                    landing_down;
  logic                          store;
  logic [9:0]                    store_fine;
  logic signed [ERROR_WIDTH-1:0] error;
  logic                          error_valid;
  logic                          code_fault;
  logic                          code_fault_seen;

  // Release reset in each clock domain
  assign j3_inverted = ~j[3];

  synchroniser reset_ref_sync (
    .clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(reset_ref_n)
  );

  synchroniser reset_rise_sync (
    .clk(j[3]), .rst_n(rst_n), .d(1'b1), .q(reset_rise_n)
  );

  synchroniser reset_fall_sync (
    .clk(j3_inverted), .rst_n(rst_n), .d(1'b1), .q(reset_fall_n)
  );

  // Count both edges of j[3]
  gray_counter #(.WIDTH(COUNT_WIDTH)) rise_counter (
    .clk(j[3]), .rst_n(reset_rise_n), .count_gray(rise_gray)
  );

  gray_counter #(.WIDTH(COUNT_WIDTH)) fall_counter (
    .clk(j3_inverted), .rst_n(reset_fall_n), .count_gray(fall_gray)
  );

  // Sample the counts and the Johnson state
  synchroniser #(.WIDTH(COUNT_WIDTH)) rise_sync (
    .clk(clk_ref), .rst_n(reset_ref_n), .d(rise_gray), .q(rise_gray_sync)
  );

  synchroniser #(.WIDTH(COUNT_WIDTH)) fall_sync (
    .clk(clk_ref), .rst_n(reset_ref_n), .d(fall_gray), .q(fall_gray_sync)
  );

  synchroniser #(.WIDTH(4)) johnson_sync_flops (
    .clk(clk_ref), .rst_n(reset_ref_n), .d(j), .q(johnson_sync)
  );

  // Registers
  register_block registers (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .address(reg_addr), .write_data(reg_wdata), .write_enable(reg_we),
    .read_data(reg_rdata),
    .lock(lock), .lol(lol), .cal_fail(cal_fail), .band(band), .fine(fine),
    .code_fault(code_fault_seen), .tracking(tracking), .droop(droop),
    .state(state), .gain_level(gain_level),
    .store(store), .store_fine(store_fine),
    .enable(enable), .mode(mode), .level(level),
    .acquire_shift(acquire_shift), .middle_shift(middle_shift), .track_shift(track_shift),
    .threshold(threshold), .search_fine(search_fine), .ratio(ratio),
    .code_valid(code_valid), .code_band(code_band), .code_fine(code_fine)
  );

  // Sequencer
  band_step_table steps (
    .band(band), .landing_up(landing_up), .landing_down(landing_down)
  );

  sequencer #(.ERROR_WIDTH(ERROR_WIDTH)) control (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .enable(enable), .level(level), .mode(mode),
    .ratio(ratio), .ratio_changed(ratio_changed),
    .code_valid(code_valid), .code_band(code_band), .code_fine(code_fine),
    .search_fine(search_fine),
    .error(error), .error_valid(error_valid), .fine(fine), .lock(lock), .holding(lock && lock_holding),
    .landing_up(landing_up), .landing_down(landing_down),
    .analog_enable(en), .running(running), .load(load), .band_step(band_step), .load_value(load_value),
    .lock_clear(lock_clear), .band(band), .lol(lol), .cal_fail(cal_fail),
    .droop(droop), .state_code(state)
  );

  // Restart the count difference on a load or a new N
  assign ratio_changed = ratio != ratio_last;
  assign restart       = load || ratio_changed;

  always_ff @(posedge clk_ref or negedge reset_ref_n)
    if (!reset_ref_n) begin
      ratio_last      <= 6'd32;
      code_fault_seen <= 1'b0;
    end else begin
      ratio_last      <= ratio;
      code_fault_seen <= enable && (code_fault_seen || code_fault);
    end

  // Frequency detector
  frequency_detector #(.COUNT_WIDTH(COUNT_WIDTH), .ERROR_WIDTH(ERROR_WIDTH)) detector (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .rise_gray(rise_gray_sync), .fall_gray(fall_gray_sync),
    .johnson(johnson_sync), .ratio(ratio), .restart(restart),
    .error(error), .error_valid(error_valid), .code_fault(code_fault)
  );

  // Integrator with the scheduled gain
  gain_schedule schedule (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .clear(lock_clear), .restart(restart), .cap(band_step), .settled(clk_en),
    .error_valid(error_valid && running), .sum(error_sum), .pass(lock_pass),
    .ratio(ratio), .acquire_shift(acquire_shift), .middle_shift(middle_shift),
    .track_shift(track_shift), .threshold(threshold),
    .gain(gain), .level(gain_level), .tracking(tracking)
  );

  loop_integrator #(.ERROR_WIDTH(ERROR_WIDTH)) integrator (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .run(running), .load(load), .load_value(load_value), .restart(restart),
    .error(error), .error_valid(error_valid),
    .gain(gain), .fine(fine), .accumulator_value(accumulator)
  );

  // Lock test
  lock_detector #(.ERROR_WIDTH(ERROR_WIDTH)) lock_test (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .clear(lock_clear), .restart(restart),
    .error(error), .error_valid(error_valid && running),
    .lock(lock), .sum(error_sum), .pass(lock_pass)
  );

  // Keep the last lock test result for the rail rule
  always_ff @(posedge clk_ref or negedge reset_ref_n)
    if (!reset_ref_n)
      lock_holding <= 1'b0;
    else if (lock_clear || restart)
      lock_holding <= 1'b0;
    else if (error_valid && running)
      lock_holding <= lock_pass;

  // Store the tracking mean for the current level and mode
  code_store store_mean (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .tracking(tracking), .droop(droop), .restart(restart),
    .accumulator(accumulator), .store(store), .mean(store_fine)
  );

  // Gate the tile clock until the tracking loop has settled
  clock_enable #(.ERROR_WIDTH(ERROR_WIDTH)) gate_enable (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .clear(lock_clear), .lock(lock), .tracking(tracking),
    .error(error), .error_valid(error_valid && running),
    .clk_en(clk_en)
  );

endmodule
