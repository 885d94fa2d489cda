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

  output logic        enable,
  output logic        mode,
  output logic [2:0]  level,
  output logic [7:0]  gain_acquire,
  output logic [7:0]  gain_track,
  output logic [5:0]  ratio,
  output logic        code_valid,
  output logic [3:0]  code_band,
  output logic [9:0]  code_fine
);

  localparam logic [4:0] ADDRESS_CTRL   = 5'h00;
  localparam logic [4:0] ADDRESS_GAIN   = 5'h01;
  localparam logic [4:0] ADDRESS_SEARCH = 5'h02;
  localparam logic [4:0] ADDRESS_STATUS = 5'h03;

  logic [15:0] gain;
  logic [5:0]  search_fine;
  logic [5:0]  band_step;
  logic [5:0]  level_ratio [8];
  logic [14:0] code_word   [16];
  logic [14:0] code_current;
  logic [14:0] code_read;
  logic [5:0]  ratio_read;
  logic [3:0]  code_address;
  logic [2:0]  level_address;
  logic        ratio_legal;

  assign ratio_legal = write_data >= 16'd16 && write_data <= 16'd32;

  // Write port
  // A LEVEL write outside 16 to 32 is refused whole, upper bits included.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b0;
      mode        <= 1'b1;
      level       <= 3'd0;
      gain        <= 16'h0840;
      search_fine <= 6'd9;
      band_step   <= 6'd45;
      for (int i = 0; i < 8; i++)
        level_ratio[i] <= 6'd32;
      for (int i = 0; i < 16; i++)
        code_word[i] <= '0;
    end else if (write_enable) begin
      if (address == ADDRESS_CTRL) begin
        enable <= write_data[0];
        mode   <= write_data[1];
        level  <= write_data[4:2];
      end
      if (address == ADDRESS_GAIN)
        gain <= write_data;
      if (address == ADDRESS_SEARCH) begin
        search_fine <= write_data[5:0];
        band_step   <= write_data[13:8];
      end
      if (address[4:3] == 2'b01 && ratio_legal)
        level_ratio[address[2:0]] <= write_data[5:0];
      if (address[4])
        code_word[address[3:0]] <= {write_data[15], write_data[13:0]};
    end

  // Select the words of the current level and mode
  assign gain_acquire = gain[7:0];
  assign gain_track   = gain[15:8];
  assign ratio        = level_ratio[level];
  assign code_current = code_word[{level, mode}];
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
        ADDRESS_GAIN:   read_data = gain;
        ADDRESS_SEARCH: read_data = {2'b00, band_step, 2'b00, search_fine};
        ADDRESS_STATUS: read_data[13:0] = {code_fault, fine, band, cal_fail, lol, lock};
        default:        read_data = '0;
      endcase
  end

endmodule
