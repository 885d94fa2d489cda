// Start-up, band search and relock sequencer

module sequencer #(
  parameter int ERROR_WIDTH  = 10,
  parameter int RAIL_CYCLES  = 64,
  parameter int DROOP_CYCLES = 256
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          enable,
  input  logic [2:0]                    level,
  input  logic                          mode,
  input  logic [5:0]                    ratio,
  input  logic                          ratio_changed,
  input  logic                          code_valid,
  input  logic [3:0]                    code_band,
  input  logic [9:0]                    code_fine,
  input  logic [5:0]                    search_fine,
  input  logic signed [ERROR_WIDTH-1:0] error,
  input  logic                          error_valid,
  input  logic [5:0]                    fine,
  input  logic                          lock,
  input  logic                          holding,
  input  logic [9:0]                    landing_up,
  input  logic [9:0]                    landing_down,
  output logic                          analog_enable,
  output logic                          running,
  output logic                          load,
  output logic                          band_step,
  output logic [9:0]                    load_value,
  output logic                          lock_clear,
  output logic [3:0]                    band,
  output logic                          lol,
  output logic                          cal_fail,
  output logic                          droop,
  output logic [2:0]                    state_code
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SEARCH,
    CHECK,
    RUN,
    FAILED
  } state_t;

  localparam int SUM_WIDTH = ERROR_WIDTH + 3;
  localparam logic [3:0] SEARCH_LAST = 4'd8;
  localparam logic [3:0] CHECK_LAST  = 4'd12;
  localparam logic [3:0] COUNT_FIRST = 4'd5;
  localparam logic [8:0] RAIL_LAST   = 9'(RAIL_CYCLES - 1);
  localparam logic [8:0] DROOP_LAST  = 9'(DROOP_CYCLES - 1);

  state_t                       state;
  state_t                       state_next;
  logic [2:0]                   settle_count;
  logic [3:0]                   selection;
  logic [3:0]                   selection_last;
  logic                         selection_changed;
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

  assign selection         = {level, mode};
  assign selection_changed = selection != selection_last;
  assign search_value      = {search_fine, 4'b0000};
  assign bit_mask          = 4'b0001 << search_bit;

  // Count a missing error as a reference cycle without any oscillator cycle
  assign counted_error = error_valid ? error : ERROR_WIDTH'(ratio);
  assign window_total  = window_sum + SUM_WIDTH'(counted_error);

  // Fewer than 4 oscillator cycles means no j[3] edge in the reference cycle
  assign stopped = error_valid && error > $signed(ERROR_WIDTH'(ratio) - ERROR_WIDTH'(4));

  // Hold a locked adaptive loop at the top rail as a droop for longer
  assign top_rail    = fine == 6'd63;
  assign bottom_rail = fine == 6'd0;
  assign droop       = state == RUN && mode && lock && top_rail;
  assign rail_last   = droop ? DROOP_LAST : RAIL_LAST;

  // Choose the next state, the band and the load
  always_comb begin
    state_next      = state;
    band_next       = band;
    load            = 1'b0;
    band_step       = 1'b0;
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
      state_next    = IDLE;
      lol_next      = 1'b0;
      cal_fail_next = 1'b0;
    end else
      case (state)
        IDLE:
          state_next = SETTLE;

        SETTLE:
          if (settle_count == 3'd7)
            if (code_valid) begin
              load       = 1'b1;
              band_next  = code_band;
              state_next = RUN;
            end else
              state_next = SEARCH;

        SEARCH:
          if (selection_changed && code_valid) begin
            load       = 1'b1;
            band_next  = code_band;
            state_next = RUN;
          end else if (selection_changed || ratio_changed)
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
          if (selection_changed && code_valid) begin
            load       = 1'b1;
            band_next  = code_band;
            state_next = RUN;
          end else if (selection_changed || ratio_changed)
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
          if (selection_changed)
            if (code_valid) begin
              load      = 1'b1;
              band_next = code_band;
            end else
              state_next = SEARCH;
          else if (stopped) begin
            lol_next   = 1'b1;
            state_next = SEARCH;
          end else if (top_rail || bottom_rail) begin
            rail_count_next = rail_count + 1'b1;

            // Step the band toward the rail, or search again from its end
            if (rail_count == rail_last) begin
              rail_count_next = '0;
              // Stay at the end band's rail code while it holds the lock
              // test, because a target within the lock test there is reached.
              if (top_rail ? band == 4'd15 : band == 4'd0) begin
                if (!holding) begin
                  lol_next   = 1'b1;
                  state_next = SEARCH;
                end
              end else begin
                load       = 1'b1;
                band_step  = 1'b1;
                band_next  = top_rail ? band + 1'b1 : band - 1'b1;
                load_value = top_rail ? landing_up : landing_down;
              end
            end
          end

        FAILED:
          if ((selection_changed || ratio_changed) && code_valid) begin
            load       = 1'b1;
            band_next  = code_band;
            state_next = RUN;
          end else if (selection_changed || ratio_changed)
            state_next = SEARCH;

        default:
          state_next = IDLE;
      endcase

    // Start the search from the top bit with fine at the search code
    if (enable && state_next == SEARCH && (state != SEARCH || selection_changed || ratio_changed)) begin
      band_next       = 4'b1000;
      load            = 1'b1;
      load_value      = search_value;
      search_bit_next = 2'd3;
      timer_next      = '0;
      window_sum_next = '0;
      cal_fail_next   = 1'b0;
    end

    if (load)
      rail_count_next = '0;
  end

  assign running    = state == RUN;
  assign lock_clear = state_next != RUN;
  assign state_code = state;

  // Step the state and the registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      settle_count   <= '0;
      selection_last <= '0;
      analog_enable  <= 1'b0;
      band           <= '0;
      search_bit     <= '0;
      timer          <= '0;
      window_sum     <= '0;
      check_top      <= 1'b0;
      rail_count     <= '0;
      lol            <= 1'b0;
      cal_fail       <= 1'b0;
    end else begin
      state          <= state_next;
      selection_last <= selection;
      analog_enable  <= state_next != IDLE;
      band           <= band_next;
      search_bit     <= search_bit_next;
      timer          <= timer_next;
      window_sum     <= window_sum_next;
      check_top      <= check_top_next;
      rail_count     <= rail_count_next;
      lol            <= lol_next;
      cal_fail       <= cal_fail_next;

      if (state == SETTLE)
        settle_count <= settle_count + 1'b1;
      else
        settle_count <= '0;
    end

endmodule
