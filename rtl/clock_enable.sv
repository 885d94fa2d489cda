// Tile clock enable

module clock_enable #(
  parameter int ERROR_WIDTH = 10,
  parameter int WINDOW      = 16,
  parameter int PROOF       = 8
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          clear,
  input  logic                          arm,
  input  logic                          abort,
  input  logic                          lock,
  input  logic                          steady,
  input  logic                          floor,
  input  logic                          unblock,
  input  logic [2:0]                    ratio_eighth,
  input  logic signed [ERROR_WIDTH-1:0] error,
  input  logic                          error_valid,
  output logic                          clk_en,
  output logic                          proving,
  output logic                          freeze,
  output logic                          blocked
);

  localparam int RUN_WIDTH   = $clog2(WINDOW + 1);
  localparam int INDEX_WIDTH = $clog2(WINDOW);
  localparam int PROOF_WIDTH = $clog2(2 * PROOF);
  localparam logic [PROOF_WIDTH-1:0] FIRST_LAST  = PROOF_WIDTH'(PROOF - 1);
  localparam logic [PROOF_WIDTH-1:0] SECOND_LAST = PROOF_WIDTH'(2 * PROOF - 1);
  localparam logic signed [ERROR_WIDTH-1:0] LIMIT = ERROR_WIDTH'(7);

  logic signed [1:0]      history [WINDOW];
  logic signed [1:0]      oldest;
  logic signed [1:0]      newest;
  logic signed [6:0]      total;
  logic signed [6:0]      sum;
  logic [INDEX_WIDTH-1:0] oldest_index;
  logic                   shift;
  logic [WINDOW-1:0]      entry_enable;
  logic [WINDOW-1:0]      entry_clock;
  logic [RUN_WIDTH-1:0]   run;
  logic [RUN_WIDTH-1:0]   run_next;
  logic                   counted;
  logic [PROOF_WIDTH-1:0] proof_count;
  logic signed [3:0]      limited;
  logic signed [6:0]      proof_sum;
  logic signed [6:0]      proof_total;
  logic signed [6:0]      proof_limit;
  logic                   proof_fail;
  logic                   proof_pass;
  logic [2:0]             floor_count;
  logic signed [4:0]      floor_sum;
  logic signed [4:0]      floor_total;
  logic                   floor_fast;
  logic                   proof_enable;
  logic                   proof_clock;
  logic                   floor_enable;
  logic                   floor_clock;

  assign counted = lock && steady && error >= -1 && error <= 1;

  // Keep a running sum of the window, and replace its oldest error in place
  // instead of shifting the whole window every cycle
  assign newest = error[1:0];
  assign oldest = history[oldest_index];
  assign sum    = total - 7'(oldest) + 7'(newest);

  always_comb
    if (!counted)
      run_next = '0;
    else if (run == RUN_WIDTH'(WINDOW))
      run_next = run;
    else
      run_next = run + 1'b1;

  assign shift = error_valid && !clear && !arm && !abort;

  // Clock each entry only when it takes an error
  always_comb
    for (int i = 0; i < WINDOW; i++)
      entry_enable[i] = shift && oldest_index == INDEX_WIDTH'(i);

  clock_gate entry_gate [WINDOW-1:0] (.clk(clk), .rst_n(rst_n), .enable(entry_enable), .gated_clk(entry_clock));

  for (genvar i = 0; i < WINDOW; i++) begin : entry
    logic signed [1:0] value;

    always_ff @(posedge entry_clock[i] or negedge rst_n)
      if (!rst_n)
        value <= '0;
      else
        value <= newest;

    assign history[i] = value;
  end

  // Saturate each error at 7 cycles, which no bound reaches
  always_comb
    if (error > LIMIT)
      limited = 4'sd7;
    else if (error < -LIMIT)
      limited = -4'sd7;
    else
      limited = error[3:0];

  // Judge the errors after a relock load. A sum of at least one over the
  // first 8 proves the clock at or below target. A sum of -2 to 0 can't tell
  // a code 1% slow from one on target at N = 16, so the proof runs on to 16
  // errors and judges their sum by the same rule. The upper bound, about 2%
  // of f, leaves a code further off to the acquisition gain with clk_en still
  // low. At a held code a partial sum of -3 can't end at one, so the proof
  // stops there and the loop moves on at once.
  assign proof_total = proof_sum + 7'(limited);
  assign proof_limit = 7'(ratio_eighth) + 7'sd1;
  assign proof_fail  = proof_total > proof_limit || proof_total <= -7'sd3 ||
                       (proof_count == SECOND_LAST && proof_total < 7'sd1);
  assign proof_pass  = (proof_count == FIRST_LAST || proof_count == SECOND_LAST) &&
                       proof_total >= 7'sd1 && !proof_fail;

  // Watch the bottom of the range. Once the code has sat at band 0 and an
  // empty accumulator for four cycles, a sum of -2 since it got there shows
  // the ring fast at its lowest code. clk_en then stays low until the ring is
  // slow there, the loop holds the lock test above the floor or in another
  // band, or the target changes, because a search would land on the same
  // floor and a proof there would pass only when slow.
  assign floor_total = floor_sum + 5'(limited);
  assign floor_fast  = floor && error_valid && floor_count >= 3'd3 && floor_total <= -5'sd2;

  // Clock the floor's count and sum only on an error at the floor, or to
  // clear them once the code has left it
  assign floor_enable = floor ? error_valid : (floor_count != 3'd0 || floor_sum != 5'sd0);

  clock_gate floor_gate (.clk(clk), .rst_n(rst_n), .enable(floor_enable), .gated_clk(floor_clock));

  always_ff @(posedge floor_clock or negedge rst_n)
    if (!rst_n) begin
      floor_count <= '0;
      floor_sum   <= '0;
    end else if (!floor) begin
      floor_count <= '0;
      floor_sum   <= '0;
    end else begin
      if (floor_count != 3'd7)
        floor_count <= floor_count + 1'b1;
      if (floor_total > -5'sd8)
        floor_sum <= floor_total;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      blocked <= 1'b0;
    else if (unblock || (floor && error_valid && error > 0))
      blocked <= 1'b0;
    else if (floor_fast)
      blocked <= 1'b1;

  // Clock the proof's count and sum only at an arm and on the errors of a proof
  assign proof_enable = !clear && (arm || (!abort && error_valid && proving));

  clock_gate proof_gate (.clk(clk), .rst_n(rst_n), .enable(proof_enable), .gated_clk(proof_clock));

  always_ff @(posedge proof_clock or negedge rst_n)
    if (!rst_n) begin
      proof_count <= '0;
      proof_sum   <= '0;
    end else if (arm) begin
      proof_count <= '0;
      proof_sum   <= '0;
    end else begin
      proof_count <= proof_count + 1'b1;
      proof_sum   <= proof_total;
    end

  // Hold the integrator on the proved code, and let it take the error that
  // ends a failed proof
  assign freeze = proving && !(error_valid && proof_fail);

  // Wait for 16 errors off the acquisition gain whose sum is within one cycle before raising
  // the enable. The lock test can pass on the tail of the acquisition
  // overshoot, with the clock still up to 3% fast.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run          <= '0;
      clk_en       <= 1'b0;
      proving      <= 1'b0;
      total        <= '0;
      oldest_index <= '0;
    end else if (clear) begin
      run     <= '0;
      clk_en  <= 1'b0;
      proving <= 1'b0;
    end else if (arm) begin
      run     <= '0;
      proving <= 1'b1;
    end else if (abort) begin
      run     <= '0;
      proving <= 1'b0;
    end else if (error_valid) begin
      run          <= run_next;
      total        <= sum;
      oldest_index <= oldest_index + 1'b1;
      if (run_next == RUN_WIDTH'(WINDOW) && sum >= -7'sd1 && sum <= 7'sd1 && !blocked)
        clk_en <= 1'b1;

      if (proving) begin
        if (proof_fail || proof_pass)
          proving <= 1'b0;
        if (proof_pass && !blocked)
          clk_en <= 1'b1;
      end

      if (floor_fast) begin
        run    <= '0;
        clk_en <= 1'b0;
      end
    end

endmodule
