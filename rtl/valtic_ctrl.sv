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
  output logic        cal_fail,
  input  logic        sense_rise,
  output logic        sense_arm
);

  localparam int COUNT_WIDTH = 6;
  localparam int ERROR_WIDTH = 10;
  localparam logic [9:0] LANDING_MARGIN = 10'd32;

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
  logic                          requested_mode;
  logic [2:0]                    active_level;
  logic                          selection_write;
  logic                          stop_write;
  logic                          level_write;
  logic                          level_rewritten;
  logic [2:0]                    acquire_shift;
  logic [2:0]                    middle_shift;
  logic [2:0]                    track_shift;
  logic [3:0]                    threshold;
  logic [5:0]                    search_fine;
  logic [5:0]                    ratio;
  logic                          code_valid;
  logic [3:0]                    code_band;
  logic [9:0]                    code_fine;
  logic [9:0]                    code_landing_down;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [9:0]                    code_landing_up;
  /* verilator lint_on UNUSEDSIGNAL */

  logic                          running;
  logic                          load;
  logic [9:0]                    load_value;
  logic                          proof_arm;
  logic                          drop;
  logic                          relocking;
  logic                          proving;
  logic                          freeze;
  logic                          proof_freeze;
  logic                          lock_clear;
  logic                          lock_reset;
  logic                          clock_clear;
  logic                          restart;
  logic                          tracking;
  logic [1:0]                    gain_level;
  logic [7:0]                    gain;
  logic [9:0]                    accumulator;
  logic signed [6:0]             error_sum;
  logic                          lock_pass;
  logic                          lock_holding;
  logic                          droop;
  logic                          droop_armed;
  logic                          cap_enable;
  logic [9:0]                    cap_value;
  logic                          restore;
  logic [9:0]                    restore_value;
  logic [2:0]                    state;
  logic [9:0]                    landing_up;
  logic [9:0]                    landing_down;
  logic                          store;
  logic                          landed;
  logic                          floor_blocked;
  logic                          store_quiet;
  logic [9:0]                    store_fine;
  logic signed [ERROR_WIDTH-1:0] error;
  logic                          error_valid;
  logic                          code_fault;
  logic                          code_fault_seen;
  logic                          sense_trip;
  logic                          sense_reload;
  logic                          sense_rearm;
  logic                          sense_seen;
  logic                          sense_clear;
  logic                          sense_stuck;
  logic                          sense_unstick;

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
    .relocking(relocking), .proving(proving), .droop_armed(droop_armed),
    .supply_rise(sense_seen), .supply_rise_clear(sense_clear),
    .supply_stuck(sense_stuck), .supply_stuck_clear(sense_unstick),
    .store(store), .store_fine(store_fine),
    .active_level(active_level), .active_mode(mode),
    .enable(enable), .mode(requested_mode), .level(level),
    .selection_write(selection_write), .stop_write(stop_write),
    .level_write(level_write), .level_rewritten(level_rewritten),
    .acquire_shift(acquire_shift), .middle_shift(middle_shift), .track_shift(track_shift),
    .threshold(threshold), .search_fine(search_fine), .ratio(ratio),
    .code_valid(code_valid), .code_band(code_band), .code_fine(code_fine)
  );

  // Sequencer, with the band step table at the band in use and at the
  // stored band
  band_step_table #(.MARGIN(LANDING_MARGIN)) steps (
    .band(band), .landing_up(landing_up), .landing_down(landing_down)
  );

  band_step_table #(.MARGIN(LANDING_MARGIN)) code_steps (
    .band(code_band), .landing_up(code_landing_up), .landing_down(code_landing_down)
  );

  sequencer #(.ERROR_WIDTH(ERROR_WIDTH), .LANDING_MARGIN(LANDING_MARGIN)) control (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .enable(enable), .requested_level(level), .requested_mode(requested_mode),
    .ratio(ratio), .level_rewritten(level_rewritten),
    .code_valid(code_valid), .code_band(code_band), .code_fine(code_fine),
    .code_landing_down(code_landing_down), .search_fine(search_fine),
    .error(error), .error_valid(error_valid), .fine(fine), .lock(lock), .holding(lock && lock_holding),
    .clk_en(clk_en), .proving(proving), .droop(droop),
    .restore(restore), .restore_value(restore_value),
    .landing_up(landing_up), .landing_down(landing_down),
    .reload(sense_reload), .present_fine(accumulator),
    .analog_enable(en), .running(running), .load(load), .load_value(load_value),
    .proof_arm(proof_arm), .landed(landed), .drop(drop), .lock_clear(lock_clear), .band(band),
    .active_level(active_level), .mode(mode), .relocking(relocking),
    .lol(lol), .cal_fail(cal_fail), .state_code(state)
  );

  // Watch the supply for a rise above its level at the last sample
  supply_watch watch (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .running(running), .entering(proof_arm || landed), .store(store),
    .clk_en(clk_en), .rise(sense_rise), .clear_seen(sense_clear), .clear_stuck(sense_unstick || stop_write),
    .arm(sense_arm), .trip(sense_trip), .reload(sense_reload), .rearm(sense_rearm),
    .seen(sense_seen), .stuck(sense_stuck)
  );

  // Drop clk_en on the edge that takes a change of level or mode, a clear
  // of enable, a new N for the level in use or a supply rise, one edge ahead
  // of any code
  assign clock_clear = lock_clear || drop || selection_write || stop_write || level_write || sense_trip;
  assign lock_reset  = lock_clear || drop || level_write;

  // Restart the count difference on every load. A new N always comes with
  // one, because the level changes with its code and a new N for the level
  // in use starts the search. A restart on the change of N itself would
  // follow the load by one edge and lengthen every relock by a cycle.
  assign restart = load;

  always_ff @(posedge clk_ref or negedge reset_ref_n)
    if (!reset_ref_n)
      code_fault_seen <= 1'b0;
    else
      code_fault_seen <= enable && (code_fault_seen || code_fault);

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
    .clear(lock_reset), .restart(restart), .arm(proof_arm || landed || sense_rearm), .settled(clk_en),
    .error_valid(error_valid && running), .sum(error_sum), .pass(lock_pass),
    .ratio(ratio), .acquire_shift(acquire_shift), .middle_shift(middle_shift),
    .track_shift(track_shift), .threshold(threshold),
    .gain(gain), .level(gain_level), .tracking(tracking)
  );

  // Hold the code on the edge that drops clk_en and while a proof runs
  assign freeze = proof_freeze || clock_clear;

  loop_integrator #(.ERROR_WIDTH(ERROR_WIDTH)) integrator (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .run(running), .load(load), .load_value(load_value), .restart(restart),
    .freeze(freeze), .cap_enable(cap_enable), .cap_value(cap_value),
    .error(error), .error_valid(error_valid),
    .gain(gain), .fine(fine), .accumulator_value(accumulator)
  );

  // Lock test
  lock_detector #(.ERROR_WIDTH(ERROR_WIDTH)) lock_test (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .clear(lock_reset), .restart(restart),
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

  // Store the tracking mean for the level and mode in use
  // Stores stop during a droop, where the last 8 errors sum to two or more.
  // A code at the cap with the errors in the tracking toggle is no droop, and
  // its stores go on, so that a mean stored a little low can rise.
  code_store #(.ERROR_WIDTH(ERROR_WIDTH)) store_mean (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .tracking(tracking), .droop(droop && error_sum >= 7'sd2), .restart(restart),
    .accumulator(accumulator), .error(error), .store(store), .quiet(store_quiet), .mean(store_fine)
  );

  // Hold a droop below the stored mean plus one fine code, in both modes. In
  // fallback mode the tracking loop would otherwise correct a lasting drop, and
  // the return would run fast by the ring's own supply sensitivity.
  droop_hold #(.ERROR_WIDTH(ERROR_WIDTH)) hold_droop (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .clear(lock_clear), .forget((load && !restore) || floor_blocked), .store(store), .quiet(store_quiet), .mean(store_fine),
    .running(running), .accumulator(accumulator),
    .error(error), .error_valid(error_valid),
    .armed(droop_armed), .cap_enable(cap_enable), .cap_value(cap_value),
    .held(droop), .restore(restore), .restore_value(restore_value)
  );

  // Gate the tile clock until a relock proof or the tracking loop allows it
  clock_enable #(.ERROR_WIDTH(ERROR_WIDTH)) gate_enable (
    .clk(clk_ref), .rst_n(reset_ref_n),
    .clear(clock_clear), .arm(proof_arm), .abort(sense_rearm), .lock(lock), .steady(gain_level != 2'd0),
    .ratio_eighth(ratio[5:3]), .error(error), .error_valid(error_valid && running),
    .floor(running && band == 4'd0 && accumulator == 10'd0),
    .unblock(selection_write || stop_write || level_write || (running && (band != 4'd0 || (fine != 6'd0 && lock_pass)))),
    .clk_en(clk_en), .proving(proving), .freeze(proof_freeze), .blocked(floor_blocked)
  );

endmodule
