// Start-up, band search and relock sequencer

module sequencer #(
  parameter int ERROR_WIDTH  = 10,
  parameter int RAIL_CYCLES  = 64,
  parameter int RETRY_CYCLES = 256,
  parameter logic [9:0] LANDING_MARGIN = 10'd32
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          enable,
  input  logic [2:0]                    requested_level,
  input  logic                          requested_mode,
  input  logic [5:0]                    ratio,
  input  logic                          level_rewritten,
  input  logic                          code_valid,
  input  logic [3:0]                    code_band,
  input  logic [9:0]                    code_fine,
  input  logic [9:0]                    code_landing_down,
  input  logic [5:0]                    search_fine,
  input  logic signed [ERROR_WIDTH-1:0] error,
  input  logic                          error_valid,
  input  logic [5:0]                    fine,
  input  logic                          lock,
  input  logic                          holding,
  input  logic                          clk_en,
  input  logic                          proving,
  input  logic                          droop,
  input  logic                          restore,
  input  logic [9:0]                    restore_value,
  input  logic [9:0]                    landing_up,
  input  logic [9:0]                    landing_down,
  input  logic                          reload,
  input  logic [9:0]                    present_fine,
  output logic                          analog_enable,
  output logic                          running,
  output logic                          load,
  output logic [9:0]                    load_value,
  output logic                          proof_arm,
  output logic                          landed,
  output logic                          drop,
  output logic                          lock_clear,
  output logic [3:0]                    band,
  output logic [2:0]                    active_level,
  output logic                          mode,
  output logic                          relocking,
  output logic                          lol,
  output logic                          cal_fail,
  output logic [2:0]                    state_code
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SEARCH,
    CHECK,
    RUN,
    FAILED,
    STOP
  } state_t;

  localparam int SUM_WIDTH = ERROR_WIDTH + 3;
  localparam logic [3:0] SEARCH_LAST = 4'd8;
  localparam logic [3:0] CHECK_LAST  = 4'd12;
  localparam logic [3:0] COUNT_FIRST = 4'd5;
  localparam logic [8:0] RAIL_LAST   = 9'(RAIL_CYCLES - 1);
  localparam logic [8:0] RELOCK_LAST = 9'd1;
  localparam logic [8:0] RETRY_LAST  = 9'(RETRY_CYCLES - 1);
  localparam logic [9:0] GUARD_BASE  = 10'd16;

  state_t                       state;
  state_t                       state_next;
  logic [2:0]                   settle_count;
  logic [3:0]                   requested;
  logic [3:0]                   active;
  logic [3:0]                   active_next;
  logic                         selection_changed;
  logic                         relock_next;
  logic                         leaving;
  logic                         leaving_next;
  logic [1:0]                   search_bit;
  logic [1:0]                   search_bit_next;
  logic [3:0]                   timer;
  logic [3:0]                   timer_next;
  logic signed [SUM_WIDTH-1:0]  window_sum;
  logic signed [SUM_WIDTH-1:0]  window_sum_next;
  logic signed [SUM_WIDTH-1:0]  window_total;
  logic signed [ERROR_WIDTH-1:0] counted_error;
  logic                         check_top;
  logic                         check_top_next;
  logic [3:0]                   band_next;
  logic [3:0]                   band_kept;
  logic [3:0]                   bit_mask;
  logic [8:0]                   rail_count;
  logic [8:0]                   rail_count_next;
  logic [8:0]                   rail_last;
  logic                         top_rail;
  logic                         bottom_rail;
  logic                         stopped;
  logic                         lol_next;
  logic                         cal_fail_next;
  logic [9:0]                   search_value;
  logic [3:0]                   from_band;
  logic [9:0]                   from_fine;
  logic [9:0]                   from_landing;
  logic                         reloading;
  logic [9:0]                   guard;
  logic [9:0]                   landing_guard;
  logic [9:0]                   landing_over;
  logic [3:0]                   guarded_band;
  logic [9:0]                   guarded_fine;
  logic                         search_enable;
  logic                         settle_enable;
  logic                         rail_enable;
  logic                         search_clock;
  logic                         settle_clock;
  logic                         rail_clock;

  assign requested         = {requested_level, requested_mode};
  assign active            = {active_level, mode};
  assign selection_changed = requested != active;
  assign search_value      = {search_fine, 4'b0000};
  assign bit_mask          = 4'b0001 << search_bit;

  // Count a missing error as a reference cycle without any oscillator cycle
  assign counted_error = error_valid ? error : ERROR_WIDTH'(ratio);
  assign window_total  = window_sum + SUM_WIDTH'(counted_error);

  // Fewer than 4 oscillator cycles means no j[3] edge in the reference cycle
  assign stopped = error_valid && error > $signed(ERROR_WIDTH'(ratio) - ERROR_WIDTH'(4));

  // Step the band within two cycles at a rail while a relock has clk_en low
  assign top_rail    = fine == 6'd63;
  assign bottom_rail = fine == 6'd0;
  assign rail_last   = relocking && !clk_en ? RELOCK_LAST : RAIL_LAST;

  // Place a stored code, or the present one after a supply rise, one fine
  // code and a little more below its frequency, in the band below when the
  // fine code is too low.
  // The guard grows with the fine code because the share of f in one fine
  // code falls as the code rises.
  assign reloading    = reload && !selection_changed;
  assign from_band    = reloading ? band : code_band;
  assign from_fine    = reloading ? present_fine : code_fine;
  assign from_landing = reloading ? landing_down : code_landing_down;
  assign guard        = GUARD_BASE + 10'(from_fine[9:7]);

  // The landing code already lies the table's margin below equal current,
  // so only the rest of the guard at that code, if any, is taken off it
  assign landing_over  = GUARD_BASE + 10'(from_landing[9:7]);
  assign landing_guard = landing_over > LANDING_MARGIN ? landing_over - LANDING_MARGIN : 10'd0;

  always_comb
    if (from_fine >= guard) begin
      guarded_band = from_band;
      guarded_fine = from_fine - guard;
    end else if (from_band != 4'd0) begin
      guarded_band = from_band - 1'b1;
      guarded_fine = from_landing + from_fine - landing_guard;
    end else begin
      guarded_band = 4'd0;
      guarded_fine = 10'd0;
    end

  // Choose the next state, the band and the load
  always_comb begin
    state_next      = state;
    active_next     = active;
    band_next       = band;
    load            = 1'b0;
    proof_arm       = 1'b0;
    drop            = 1'b0;
    leaving_next    = 1'b0;
    load_value      = code_fine;
    search_bit_next = search_bit;
    timer_next      = timer;
    window_sum_next = window_sum;
    check_top_next  = check_top;
    rail_count_next = '0;
    lol_next        = lol;
    cal_fail_next   = cal_fail;
    band_kept       = window_total >= 0 ? band : band & ~bit_mask;

    if (!enable) begin
      if (state == IDLE || state == STOP)
        state_next = IDLE;
      else
        state_next = STOP;
      lol_next      = 1'b0;
      cal_fail_next = 1'b0;
      if (state == IDLE)
        active_next = requested;
    end else if (selection_changed && (state == SEARCH || state == CHECK || state == RUN || state == FAILED)) begin
      // Take a new level or mode one edge after clk_en fell
      active_next = requested;
      if (code_valid) begin
        load       = 1'b1;
        proof_arm  = 1'b1;
        band_next  = guarded_band;
        load_value = guarded_fine;
        state_next = RUN;
      end else
        state_next = SEARCH;
    end else
      case (state)
        IDLE: begin
          active_next = requested;
          state_next  = SETTLE;
        end

        SETTLE: begin
          active_next = requested;
          if (settle_count == 3'd7 && !selection_changed)
            if (code_valid) begin
              load       = 1'b1;
              band_next  = code_band;
              state_next = RUN;
            end else
              state_next = SEARCH;
        end

        SEARCH:
          if (level_rewritten)
            state_next = SEARCH;
          else begin
            timer_next = timer + 1'b1;
            if (timer >= COUNT_FIRST)
              window_sum_next = window_total;

            // Keep the trial bit when the count is at most 4N
            if (timer == SEARCH_LAST) begin
              timer_next      = '0;
              window_sum_next = '0;
              if (search_bit != 2'd0) begin
                search_bit_next = search_bit - 1'b1;
                band_next       = band_kept | (bit_mask >> 1);
              end else begin
                band_next  = band_kept;
                load       = 1'b1;
                load_value = search_value;
                if (band_kept == 4'd0) begin
                  load_value     = 10'd0;
                  check_top_next = 1'b0;
                  state_next     = CHECK;
                end else if (band_kept == 4'd15) begin
                  load_value     = 10'd1008;
                  check_top_next = 1'b1;
                  state_next     = CHECK;
                end else
                  state_next = RUN;
              end
            end
          end

        CHECK:
          if (level_rewritten)
            state_next = SEARCH;
          else begin
            timer_next = timer + 1'b1;
            if (timer >= COUNT_FIRST)
              window_sum_next = window_total;

            // Fail when the end code is two cycles in 8 short of the target
            if (timer == CHECK_LAST) begin
              if (check_top ? window_total >= 2 : window_total <= -2) begin
                cal_fail_next = 1'b1;
                state_next    = FAILED;
              end else begin
                load       = 1'b1;
                load_value = search_value;
                state_next = RUN;
              end
            end
          end

        RUN:
          if (level_rewritten || leaving)
            state_next = SEARCH;
          else if (stopped) begin
            lol_next     = 1'b1;
            drop         = 1'b1;
            leaving_next = 1'b1;
          end else if (reload) begin
            // Take the present code less the guard, one edge after the
            // supply rise dropped clk_en
            load       = 1'b1;
            proof_arm  = 1'b1;
            band_next  = guarded_band;
            load_value = guarded_fine;
          end else if (restore) begin
            load       = 1'b1;
            load_value = restore_value;
          end else if ((top_rail || bottom_rail) && !proving && !droop) begin
            rail_count_next = rail_count + 1'b1;

            // Step the band toward the rail, or search again from its end
            if (rail_count == rail_last) begin
              rail_count_next = '0;
              // Stay at the end band's rail code while it holds the lock
              // test, because a target within the lock test there is reached.
              if (top_rail ? band == 4'd15 : band == 4'd0) begin
                if (!holding) begin
                  lol_next     = 1'b1;
                  drop         = 1'b1;
                  leaving_next = 1'b1;
                end
              end else begin
                load       = 1'b1;
                proof_arm  = relocking && !clk_en;
                band_next  = top_rail ? band + 1'b1 : band - 1'b1;
                load_value = top_rail ? landing_up : landing_down;
              end
            end
          end

        // Search again every 256 cycles while cal_fail stands
        FAILED:
          if (level_rewritten)
            state_next = SEARCH;
          else begin
            rail_count_next = rail_count + 1'b1;
            if (rail_count == RETRY_LAST)
              state_next = SEARCH;
          end

        // Pass through idle, so that en stays low for a cycle
        STOP:
          state_next = IDLE;

        default:
          state_next = IDLE;
      endcase

    // Start the search from the top bit with fine at the search code
    if (enable && state_next == SEARCH && (state != SEARCH || selection_changed || level_rewritten)) begin
      band_next       = 4'b1000;
      load            = 1'b1;
      load_value      = search_value;
      search_bit_next = 2'd3;
      timer_next      = '0;
      window_sum_next = '0;
    end

    if (lock)
      cal_fail_next = 1'b0;

    if (load)
      rail_count_next = '0;
  end

  // A relock lasts from a load of stored codes until clk_en rises
  assign relock_next = state_next == RUN && (proof_arm || (state == SETTLE && load) || (relocking && !clk_en));

  // The search hands over to the loop
  assign landed = load && (state == SEARCH || state == CHECK) && state_next == RUN;

  assign running    = state == RUN;
  assign lock_clear = state_next != RUN;
  assign state_code = state;

  // Clock the search registers only in the search and the end check, the
  // settle count only while settling, and the rail count only while it runs
  assign search_enable = state == SEARCH || state == CHECK || state_next == SEARCH;
  assign settle_enable = state == SETTLE || settle_count != 3'd0;
  assign rail_enable   = rail_count != 9'd0 || rail_count_next != 9'd0;

  clock_gate search_gate (.clk(clk), .rst_n(rst_n), .enable(search_enable), .gated_clk(search_clock));
  clock_gate settle_gate (.clk(clk), .rst_n(rst_n), .enable(settle_enable), .gated_clk(settle_clock));
  clock_gate rail_gate (.clk(clk), .rst_n(rst_n), .enable(rail_enable), .gated_clk(rail_clock));

  // Step the state and the registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      active_level  <= '0;
      mode          <= 1'b1;
      relocking     <= 1'b0;
      leaving       <= 1'b0;
      analog_enable <= 1'b0;
      band          <= '0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      state         <= state_next;
      {active_level, mode} <= active_next;
      relocking     <= relock_next;
      leaving       <= leaving_next;
      analog_enable <= state_next != IDLE;
      band          <= band_next;
      lol           <= lol_next;
      cal_fail      <= cal_fail_next;
    end

  always_ff @(posedge search_clock or negedge rst_n)
    if (!rst_n) begin
      search_bit <= '0;
      timer      <= '0;
      window_sum <= '0;
      check_top  <= 1'b0;
    end else begin
      search_bit <= search_bit_next;
      timer      <= timer_next;
      window_sum <= window_sum_next;
      check_top  <= check_top_next;
    end

  always_ff @(posedge settle_clock or negedge rst_n)
    if (!rst_n)
      settle_count <= '0;
    else if (state == SETTLE && !selection_changed)
      settle_count <= settle_count + 1'b1;
    else
      settle_count <= '0;

  always_ff @(posedge rail_clock or negedge rst_n)
    if (!rst_n)
      rail_count <= '0;
    else
      rail_count <= rail_count_next;

endmodule
