// Supply rise watch

module supply_watch (
  input  logic clk,
  input  logic rst_n,
  input  logic running,
  input  logic entering,
  input  logic store,
  input  logic clk_en,
  input  logic rise,
  input  logic clear_seen,
  input  logic clear_stuck,
  output logic arm,
  output logic trip,
  output logic reload,
  output logic rearm,
  output logic seen,
  output logic stuck
);

  localparam logic [5:0] RISES_LAST = 6'd63;

  logic       risen;
  logic       taken;
  logic [1:0] sampling;
  logic       rise_seen;
  logic [1:0] arm_before;
  logic [5:0] rises;
  logic       rises_clock;

  // rise comes from a latch that closes the clock gate at once, whenever the
  // supply crosses, and stays set until arm falls
  synchroniser sense_sync (.clk(clk), .rst_n(rst_n), .d(rise), .q(rise_seen));

  // Take a synchronised rise once, and only if arm stood high from the edge
  // that sampled it until now, so that the latch was armed and not reset
  assign risen = arm && &arm_before && rise_seen && running && !taken;

  // Gate the clock at a rise with clk_en high and reload one edge later. A
  // further rise before clk_en is back ends a running proof, so that the
  // loop takes the errors again.
  assign trip  = risen && clk_en;
  assign rearm = risen && !clk_en;

  // Sample the supply outside the loop, at each load that starts a relock or
  // ends the search, and after each rise. Stores of the tracking mean leave
  // the sample alone, because the sense is blind while it samples. arm falls
  // one edge after a rise is taken, so that the latch keeps the clock gate
  // closed until clk_en has fallen, and stays low for three cycles, because
  // the hold takes up to about 90 ns to follow a step of the supply.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      arm        <= 1'b0;
      sampling   <= '0;
      taken      <= 1'b0;
      arm_before <= '0;
      reload     <= 1'b0;
      seen       <= 1'b0;
    end else begin
      arm        <= running && !stuck && !(entering || taken || |sampling);
      sampling   <= {sampling[0], entering || taken};
      taken      <= risen;
      arm_before <= {arm_before[0], arm};
      reload     <= trip;
      seen       <= (seen && !clear_seen) || risen;
    end

  // Stop watching after 64 rises with no store of the tracking mean between
  // them, as from a comparator whose offset trips it at a steady supply,
  // until the flag is cleared
  clock_gate rises_gate (.clk(clk), .rst_n(rst_n), .enable(store || (risen && rises != RISES_LAST)), .gated_clk(rises_clock));

  always_ff @(posedge rises_clock or negedge rst_n)
    if (!rst_n)
      rises <= '0;
    else if (store)
      rises <= '0;
    else
      rises <= rises + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stuck <= 1'b0;
    else if (clear_stuck)
      stuck <= 1'b0;
    else if (risen && rises == RISES_LAST)
      stuck <= 1'b1;

endmodule
