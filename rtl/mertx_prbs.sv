module mertx_prbs #(
  parameter int LENGTH = 7,
  parameter int TAP    = 6
) (
  input  logic       clk250,
  input  logic       rst_n,
  input  logic       enable,
  output logic [7:0] bits
);

  logic [LENGTH-1:0] state;
  wire  [LENGTH-1:0] step [9];
  wire  [7:0]        made;

  // eight steps of the Fibonacci register a cycle, b0 made first
  assign step[0] = state;
  for (genvar j = 0; j < 8; j++) begin : advance
    assign made[j]     = step[j][LENGTH-1] ^ step[j][TAP-1];
    assign step[j + 1] = {step[j][LENGTH-2:0], made[j]};
  end

  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      state <= '1;
      bits  <= 8'h00;
    end else if (enable) begin
      state <= step[8];
      bits  <= made;
    end

endmodule
