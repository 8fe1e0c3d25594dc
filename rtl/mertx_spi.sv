module mertx_spi (
  input  logic       clk250,
  input  logic       rst_n,
  input  logic       sck,
  input  logic       csn,
  input  logic       mosi,
  output logic       miso,
  output logic [6:0] address_next,
  output logic       address_load,
  input  logic [7:0] read_data,
  output logic       write,
  output logic [7:0] write_data
);

  logic       sck_sync, csn_sync, mosi_sync;
  logic       sck_last, csn_last;
  logic       sck_rise, frame_start, frame_end, load_read, latch_read;
  logic [4:0] bit_count;
  logic [7:0] command;
  logic [7:0] shift_in;
  logic [7:0] shift_out;
  logic [7:0] read_latch;

  mertx_sync sync_sck  (.clk250, .rst_n, .d(sck),  .q(sck_sync));
  mertx_sync #(.RESET_VALUE(1'b1)) sync_csn (.clk250, .rst_n, .d(csn), .q(csn_sync));
  mertx_sync sync_mosi (.clk250, .rst_n, .d(mosi), .q(mosi_sync));

  // sck_rise is registered so that the shift enables start at a flop; at 25 MHz a bus half
  // period is five clk250 cycles, so the cycle it adds is free
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      sck_last <= 1'b0;
      csn_last <= 1'b1;
      sck_rise <= 1'b0;
    end else begin
      sck_last <= sck_sync;
      csn_last <= csn_sync;
      sck_rise <= !csn_sync && sck_sync && !sck_last;
    end

  assign frame_start = !csn_sync && csn_last;
  assign frame_end   = csn_sync && !csn_last;

  // shift in on sck rise, count saturates so that long frames stay invalid
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      bit_count <= 5'd0;
      command   <= 8'h00;
      shift_in  <= 8'h00;
    end else if (frame_start) begin
      bit_count <= 5'd0;
    end else if (sck_rise) begin
      shift_in <= {shift_in[6:0], mosi_sync};
      if (bit_count != 5'd31) bit_count <= bit_count + 5'd1;
      if (bit_count == 5'd7) command <= {shift_in[6:0], mosi_sync};
    end

  assign address_next = {shift_in[5:0], mosi_sync};
  assign address_load = sck_rise && bit_count == 5'd7;
  assign write_data = shift_in;

  // only a whole 16-bit write frame commits
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) write <= 1'b0;
    else        write <= frame_end && bit_count == 5'd16 && !command[7];

  // the logic decodes the address as the command loads, so the read byte is registered a cycle
  // later and loaded the cycle after that; it leaves MSB first. shift_out drives miso without a
  // retiming flop and is held clear while csn is high, so miso is low between frames.
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      latch_read <= 1'b0;
      load_read  <= 1'b0;
      read_latch <= 8'h00;
      shift_out  <= 8'h00;
    end else begin
      latch_read <= address_load;
      load_read  <= latch_read;
      read_latch <= read_data;
      if (csn_sync)
        shift_out <= 8'h00;
      else if (load_read)
        shift_out <= command[7] ? read_latch : 8'h00;
      else if (sck_rise && bit_count >= 5'd8)
        shift_out <= {shift_out[6:0], 1'b0};
    end

  assign miso = shift_out[7];

endmodule
