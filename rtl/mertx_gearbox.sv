module mertx_gearbox (
  input  logic [15:0] w,
  input  logic        clk250,
  input  logic        rst_n,
  input  logic        wsync,
  output logic [7:0]  b
);

  logic [1:0] rst_sync;
  logic       rst_sync_n;
  logic [7:0] upper;

  // reset synchroniser
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_sync_n = rst_sync[1];

  // wsync high marks the first rise of a word
  always_ff @(posedge clk250 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      b     <= 8'h00;
      upper <= 8'h00;
    end else if (wsync) begin
      b     <= w[7:0];
      upper <= w[15:8];
    end else begin
      b     <= upper;
    end

endmodule
