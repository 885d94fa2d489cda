// Start-up and relock sequencer

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [2:0] level,
  input  logic       mode,
  input  logic       code_valid,
  input  logic [3:0] code_band,
  output logic       analog_enable,
  output logic       running,
  output logic       load,
  output logic       lock_clear,
  output logic [3:0] band
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    WAIT_CODE,
    RUN
  } state_t;

  state_t     state;
  state_t     state_next;
  logic [2:0] settle_count;
  logic [3:0] selection;
  logic [3:0] selection_last;
  logic       selection_changed;

  assign selection         = {level, mode};
  assign selection_changed = selection != selection_last;

  // Choose the next state and the load
  always_comb begin
    state_next = state;
    load       = 1'b0;
    if (!enable)
      state_next = IDLE;
    else
      case (state)
        IDLE:
          state_next = SETTLE;
        SETTLE:
          if (settle_count == 3'd7) begin
            load = code_valid;
            if (code_valid)
              state_next = RUN;
            else
              state_next = WAIT_CODE;
          end
        WAIT_CODE:
          if (code_valid) begin
            load       = 1'b1;
            state_next = RUN;
          end
        RUN:
          if (selection_changed) begin
            load = code_valid;
            if (!code_valid)
              state_next = WAIT_CODE;
          end
        default:
          state_next = IDLE;
      endcase
  end

  assign running    = state == RUN;
  assign lock_clear = state_next != RUN;

  // Step the state, the settling count and the band
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      settle_count   <= '0;
      selection_last <= '0;
      analog_enable  <= 1'b0;
      band           <= '0;
    end else begin
      state          <= state_next;
      selection_last <= selection;
      analog_enable  <= state_next != IDLE;

      if (state == SETTLE)
        settle_count <= settle_count + 1'b1;
      else
        settle_count <= '0;

      if (load)
        band <= code_band;
    end

endmodule
