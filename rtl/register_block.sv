// Control and status registers

module register_block (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  address,
  input  logic [15:0] write_data,
  input  logic        write_enable,
  output logic [15:0] read_data,

  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic [3:0]  band,
  input  logic [5:0]  fine,
  input  logic        code_fault,
  input  logic        tracking,
  input  logic        droop,
  input  logic [2:0]  state,
  input  logic [1:0]  gain_level,
  input  logic        relocking,
  input  logic        proving,
  input  logic        droop_armed,
  input  logic        supply_rise,
  output logic        supply_rise_clear,
  input  logic        supply_stuck,
  output logic        supply_stuck_clear,
  input  logic        store,
  input  logic [9:0]  store_fine,
  input  logic [2:0]  active_level,
  input  logic        active_mode,

  output logic        enable,
  output logic        mode,
  output logic [2:0]  level,
  output logic        selection_write,
  output logic        stop_write,
  output logic        level_write,
  output logic        level_rewritten,
  output logic [2:0]  acquire_shift,
  output logic [2:0]  middle_shift,
  output logic [2:0]  track_shift,
  output logic [3:0]  threshold,
  output logic [5:0]  search_fine,
  output logic [5:0]  ratio,
  output logic        code_valid,
  output logic [3:0]  code_band,
  output logic [9:0]  code_fine
);

  localparam logic [4:0] ADDRESS_CTRL   = 5'h00;
  localparam logic [4:0] ADDRESS_GAIN   = 5'h01;
  localparam logic [4:0] ADDRESS_SEARCH = 5'h02;
  localparam logic [4:0] ADDRESS_STATUS = 5'h03;
  localparam logic [4:0] ADDRESS_STATE  = 5'h04;

  logic [5:0]  level_ratio [8];
  logic [14:0] code_word   [16];
  logic [14:0] code_current;
  logic [14:0] code_read;
  logic [5:0]  ratio_read;
  logic [3:0]  code_address;
  logic [3:0]  requested;
  logic [3:0]  active;
  logic [2:0]  level_address;
  logic        ratio_legal;
  logic        gain_legal;
  logic        search_legal;
  logic        ctrl_write;
  logic        ratio_write;
  logic        store_hit;
  logic [13:0] store_word;
  logic        ctrl_enable;
  logic        gain_enable;
  logic        search_enable;
  logic [7:0]  level_enable;
  logic [15:0] code_enable;
  logic        ctrl_clock;
  logic        gain_clock;
  logic        search_clock;
  logic [7:0]  level_clock;
  logic [15:0] code_clock;

  // Refuse values that the loop can't use, whole words included
  assign ratio_legal  = write_data >= 16'd16 && write_data <= 16'd32;
  assign gain_legal   = write_data[15:12] >= 4'd2 && write_data[2:0] <= 3'd6 &&
                        write_data[6:4] <= 3'd6 && write_data[10:8] <= 3'd6 &&
                        write_data[3] == 1'b0 && write_data[7] == 1'b0 && write_data[11] == 1'b0;
  assign search_legal = write_data >= 16'd1 && write_data <= 16'd15;
  assign requested    = {level, mode};
  assign active       = {active_level, active_mode};

  // Decode the writes that must drop clk_en on the edge that takes them
  assign ctrl_write      = write_enable && address == ADDRESS_CTRL;
  assign ratio_write     = write_enable && address[4:3] == 2'b01 && ratio_legal;
  assign selection_write = ctrl_write && {write_data[4:2], write_data[1]} != requested;
  assign stop_write      = ctrl_write && !write_data[0] && enable;
  assign level_write     = ratio_write && (address[2:0] == active_level || address[2:0] == level);

  // Clear the sticky supply flags by writing one to them
  assign supply_rise_clear  = write_enable && address == ADDRESS_STATE && write_data[8];
  assign supply_stuck_clear = write_enable && address == ADDRESS_STATE && write_data[9];

  // Gate the clock of every word that changes only on a write or a store
  assign ctrl_enable   = ctrl_write;
  assign gain_enable   = write_enable && address == ADDRESS_GAIN && gain_legal;
  assign search_enable = write_enable && address == ADDRESS_SEARCH && search_legal;
  assign store_hit     = store && !(write_enable && address == {1'b1, active});
  assign store_word    = store ? {band, store_fine} : '0;

  always_comb
    for (int i = 0; i < 8; i++)
      level_enable[i] = ratio_write && level_address == 3'(i);

  always_comb
    for (int i = 0; i < 16; i++)
      code_enable[i] = (store_hit && active == 4'(i)) || level_enable[i / 2] ||
                       (write_enable && address == 5'(16 + i));

  clock_gate ctrl_gate (.clk(clk), .rst_n(rst_n), .enable(ctrl_enable), .gated_clk(ctrl_clock));
  clock_gate gain_gate (.clk(clk), .rst_n(rst_n), .enable(gain_enable), .gated_clk(gain_clock));
  clock_gate search_gate (.clk(clk), .rst_n(rst_n), .enable(search_enable), .gated_clk(search_clock));
  clock_gate level_gate [7:0] (.clk(clk), .rst_n(rst_n), .enable(level_enable), .gated_clk(level_clock));
  clock_gate code_gate [15:0] (.clk(clk), .rst_n(rst_n), .enable(code_enable), .gated_clk(code_clock));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      level_rewritten <= 1'b0;
    else
      level_rewritten <= level_write;

  // Write port
  always_ff @(posedge ctrl_clock or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b0;
      mode   <= 1'b1;
      level  <= 3'd0;
    end else begin
      enable <= write_data[0];
      mode   <= write_data[1];
      level  <= write_data[4:2];
    end

  always_ff @(posedge gain_clock or negedge rst_n)
    if (!rst_n) begin
      acquire_shift <= 3'd6;
      middle_shift  <= 3'd4;
      track_shift   <= 3'd2;
      threshold     <= 4'd3;
    end else begin
      acquire_shift <= write_data[2:0];
      middle_shift  <= write_data[6:4];
      track_shift   <= write_data[10:8];
      threshold     <= write_data[15:12];
    end

  always_ff @(posedge search_clock or negedge rst_n)
    if (!rst_n)
      search_fine <= 6'd9;
    else
      search_fine <= write_data[5:0];

  for (genvar i = 0; i < 8; i++) begin : level_word
    logic [5:0] value;

    always_ff @(posedge level_clock[i] or negedge rst_n)
      if (!rst_n)
        value <= 6'd32;
      else
        value <= write_data[5:0];

    assign level_ratio[i] = value;
  end

  // Store the tracking mean unless the same word is written, and invalidate
  // both codes of a level whose N is written, over any store
  for (genvar i = 0; i < 16; i++) begin : code_slot
    logic [14:0] value;

    always_ff @(posedge code_clock[i] or negedge rst_n)
      if (!rst_n)
        value <= '0;
      else if (write_enable && address == 5'(16 + i))
        value <= {write_data[15], write_data[13:0]};
      else if (level_enable[i / 2])
        value <= {1'b0, store_hit && active == 4'(i) ? store_word : value[13:0]};
      else
        value <= {1'b1, store_word};

    assign code_word[i] = value;
  end

  // N of the level in use, and the code of the level and mode requested
  assign ratio        = level_ratio[active_level];
  assign code_current = code_word[requested];
  assign code_valid   = code_current[14];
  assign code_band    = code_current[13:10];
  assign code_fine    = code_current[9:0];

  // Read port
  assign code_address  = address[3:0];
  assign level_address = address[2:0];
  assign code_read     = code_word[code_address];
  assign ratio_read    = level_ratio[level_address];

  always_comb begin
    read_data = '0;
    if (address[4])
      read_data = {code_read[14], 1'b0, code_read[13:0]};
    else if (address[3])
      read_data[5:0] = ratio_read;
    else
      case (address)
        ADDRESS_CTRL:   read_data[4:0] = {level, mode, enable};
        ADDRESS_GAIN:   read_data = {threshold, 1'b0, track_shift, 1'b0, middle_shift, 1'b0, acquire_shift};
        ADDRESS_SEARCH: read_data[5:0] = search_fine;
        ADDRESS_STATUS: read_data = {droop, tracking, code_fault, fine, band, cal_fail, lol, lock};
        ADDRESS_STATE:  read_data[9:0] = {supply_stuck, supply_rise, droop_armed, proving, gain_level, relocking, state};
        default:        read_data = '0;
      endcase
  end

endmodule
