`timescale 1ps / 1ps

module gearbox_tb;

  localparam int WORDS = 16;
  localparam int LAST_RISE = 2 * WORDS;

  logic        clk250 = 1'b0;
  logic        rst_n = 1'b1;
  logic        wsync = 1'b0;
  logic [15:0] w = 16'h0000;
  logic [7:0]  b;

  int release_rise = 2;
  int rise = -1;
  int checks = 0;
  int failures = 0;
  bit armed = 1'b0;

  mertx_gearbox dut (.w(w), .clk250(clk250), .rst_n(rst_n), .wsync(wsync), .b(b));

  function automatic logic [15:0] word(int index);
    return 16'(index * 40503 + 4660);
  endfunction

  // byte the gearbox loads at a given rise
  function automatic logic [7:0] loaded(int index);
    logic [15:0] value;
    if (index < release_rise + 3) return 8'h00;
    if (index % 2 == 1) begin
      value = word((index - 1) / 2);
      return value[7:0];
    end
    if (index == release_rise + 3) return 8'h00;
    value = word((index - 2) / 2);
    return value[15:8];
  endfunction

  task automatic check(string what, logic [7:0] expected);
    checks++;
    if (b !== expected) begin
      failures++;
      $display("FAIL %s: b=%b expected %h at %0t", what, b, expected, $time);
    end
  endtask

  // clock, first rise at 2 ns
  always #2000 clk250 = ~clk250;

  // unknown output
  always @(b)
    if (armed && $isunknown(b)) begin
      failures++;
      $display("FAIL unknown b=%b at %0t", b, $time);
    end

  // sample before the update, then launch 1 ns after the rise
  always @(posedge clk250) if (rise < LAST_RISE) begin
    rise = rise + 1;
    check($sformatf("rise %0d", rise), loaded(rise - 1));
    if (!$isunknown(b)) $display("rise %0d byte %h", rise, b);

    #1000;
    if (rise % 2 == 0) begin
      w = word(rise / 2);
      wsync = 1'b1;
    end else begin
      wsync = 1'b0;
    end
    if (rise == release_rise) rst_n = 1'b1;
  end

  initial begin
    void'($value$plusargs("release_rise=%d", release_rise));

    // asynchronous assertion before any clock
    #500 rst_n = 1'b0;
    #100 check("reset before clock", 8'h00);
    armed = 1'b1;

    // asynchronous assertion mid-cycle
    wait (rise == LAST_RISE);
    #1500 rst_n = 1'b0;
    #100 check("reset mid-cycle", 8'h00);

    @(posedge clk250);
    #100 check("reset held", 8'h00);
    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
