// Loop controller for co-simulation

module lock_ctrl (
  input  wire [16:0] din,
  output wire [16:0] dout
);

  wire        sense_rise  = din[16];
  wire        clk_ref     = din[15];
  wire        rst_n       = din[14];
  wire [3:0]  j           = din[13:10];
  wire [3:0]  preset_band = din[9:6];
  wire [5:0]  preset_fine = din[5:0];

  reg  [2:0]  step;
  reg  [4:0]  reg_addr;
  reg  [15:0] reg_wdata;
  reg         reg_we;
  wire [15:0] reg_rdata;
  wire [3:0]  band;
  wire [5:0]  fine;
  wire        mode, en, clk_en, lock, lol, cal_fail, sense_arm;
  reg         loaded;

  valtic_ctrl core (
    .clk_ref(clk_ref), .rst_n(rst_n), .j(j),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band), .fine(fine), .mode(mode), .en(en), .clk_en(clk_en),
    .lock(lock), .lol(lol), .cal_fail(cal_fail),
    .sense_rise(sense_rise), .sense_arm(sense_arm)
  );

  // Report the gain in use and any Johnson code fault with the outputs
  assign dout = {sense_arm, loaded ? band : preset_band, loaded ? fine : preset_fine, mode, en | ~loaded,
                 clk_en, lock, core.tracking, core.code_fault_seen};

  // Hold the preset codes and en on the IP until the logic's own first load.
  // The bench runs the reset release, writes and settling on a burst of fast
  // reference edges, so the ring must already run at the preset meanwhile.
  always @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      loaded <= 1'b0;
    else if (core.load)
      loaded <= 1'b1;

  // Step through the writes once the reset release has passed the synchroniser
  always @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      step <= 3'd0;
    else if (step != 3'd6)
      step <= step + 3'd1;

  // Write N = 32, then the preset code of level 0 in adaptive mode, because
  // a LEVEL write invalidates the level's codes, and enable
  always @* begin
    reg_we    = 1'b0;
    reg_addr  = 5'h00;
    reg_wdata = 16'h0000;
    case (step)
      3'd3: begin
        reg_we    = 1'b1;
        reg_addr  = 5'h08;
        reg_wdata = 16'd32;
      end
      3'd4: begin
        reg_we    = 1'b1;
        reg_addr  = 5'h11;
        reg_wdata = {1'b1, 1'b0, preset_band, preset_fine, 4'b0000};
      end
      3'd5: begin
        reg_we    = 1'b1;
        reg_addr  = 5'h00;
        reg_wdata = 16'h0003;
      end
      default: ;
    endcase
  end

endmodule
