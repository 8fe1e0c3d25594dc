`timescale 1ns/1ps

module reset_tb;

  logic        clk250 = 1'b0;
  wire         clk250_buffered;
  logic        rst_n = 1'b1;
  logic [15:0] w = 16'h0000;
  logic        wsync = 1'b0, sck = 1'b0, csn = 1'b1, mosi = 1'b0, cmp_out = 1'b0, bias_ok = 1'b0;
  wire         miso, cmp_clk, pe_en, drv_en, bias_en;
  wire  [7:0]  b;
  wire  [5:0]  trim0, trim1, trim2, trim3;
  wire  [2:0]  swing, pe_dur;
  wire  [1:0]  pe_i;

  mertx_logic dut (.*);

  assign #0.4 clk250_buffered = clk250;

  // first rise at 5 ns, after reset is asserted at 1 ns
  initial begin
    #3;
    forever #2 clk250 = !clk250;
  end

  localparam int OUTPUTS = 13;
  logic [OUTPUTS-1:0] unknown = '0;
  string names [OUTPUTS] = '{"miso", "cmp_clk", "b", "trim0", "trim1", "trim2", "trim3", "swing",
                             "pe_en", "pe_i", "pe_dur", "drv_en", "bias_en"};

  task automatic look(string when);
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(bias_en), $isunknown(drv_en), $isunknown(pe_dur), $isunknown(pe_i),
           $isunknown(pe_en), $isunknown(swing), $isunknown(trim3), $isunknown(trim2),
           $isunknown(trim1), $isunknown(trim0), $isunknown(b), $isunknown(cmp_clk), $isunknown(miso)};
    for (int k = 0; k < OUTPUTS; k++)
      if (now[k]) $display("unknown %s %s", names[k], when);
    unknown |= now;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 look("with reset asserted before any clock");
    #40 look("with reset asserted after clocks");
    @(posedge clk250) #1 rst_n = 1'b1;
    repeat (4) @(posedge clk250);
    #1 look("4 cycles after release");
    repeat (200) @(posedge clk250);
    #1 look("204 cycles after release");
    $display("outputs_checked %0d", OUTPUTS);
    $display("reset_unknown_outputs %0d", $countones(unknown));
    $finish;
  end

endmodule
