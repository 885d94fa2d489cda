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

  // Write port
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      mode          <= 1'b1;
      level         <= 3'd0;
      acquire_shift <= 3'd6;
      middle_shift  <= 3'd4;
      track_shift   <= 3'd2;
      threshold     <= 4'd3;
      search_fine   <= 6'd9;
      for (int i = 0; i < 8; i++)
        level_ratio[i] <= 6'd32;
      for (int i = 0; i < 16; i++)
        code_word[i] <= '0;
      level_rewritten <= 1'b0;
    end else begin
      level_rewritten <= level_write;

      // Store the tracking mean unless the same word is written
      if (store && !(write_enable && address == {1'b1, active}))
        code_word[active] <= {1'b1, band, store_fine};

      if (write_enable) begin
        if (address == ADDRESS_CTRL) begin
          enable <= write_data[0];
          mode   <= write_data[1];
          level  <= write_data[4:2];
        end
        if (address == ADDRESS_GAIN && gain_legal) begin
          acquire_shift <= write_data[2:0];
          middle_shift  <= write_data[6:4];
          track_shift   <= write_data[10:8];
          threshold     <= write_data[15:12];
        end
        if (address == ADDRESS_SEARCH && search_legal)
          search_fine <= write_data[5:0];
        // Invalidate both codes of a level whose N is written, over any store
        if (ratio_write) begin
          level_ratio[address[2:0]]           <= write_data[5:0];
          code_word[{address[2:0], 1'b0}][14] <= 1'b0;
          code_word[{address[2:0], 1'b1}][14] <= 1'b0;
        end
        if (address[4])
          code_word[address[3:0]] <= {write_data[15], write_data[13:0]};
      end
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
