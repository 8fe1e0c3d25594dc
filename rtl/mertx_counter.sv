module mertx_counter #(
  parameter int BYTES = 2
) (
  input  logic               clk250,
  input  logic               rst_n,
  input  logic               load,
  input  logic [8*BYTES-1:0] load_value,
  input  logic               enable,
  output wire  [8*BYTES-1:0] value
);

  // the carry out of each byte is registered and added a cycle later, so no adder is wider
  // than a byte at the slow corner, and an upper byte may lag its lower byte by a cycle
  logic [BYTES-1:0] carry;

  for (genvar k = 0; k < BYTES; k++) begin : byte_count
    logic [7:0] count;
    logic       step;

    if (k == 0) begin : first
      assign step = enable;
    end else begin : later
      assign step = carry[k-1];
    end

    always_ff @(posedge clk250 or negedge rst_n)
      if (!rst_n) begin
        count    <= 8'h00;
        carry[k] <= 1'b0;
      end else if (load) begin
        count    <= load_value[8*k +: 8];
        carry[k] <= 1'b0;
      end else begin
        carry[k] <= step && count == 8'hFF;
        if (step) count <= count + 8'd1;
      end

    assign value[8*k +: 8] = count;
  end

endmodule
