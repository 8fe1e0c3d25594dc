current_design mertx_logic

# clocks
set period 4.0
create_clock -name clk250 -period $period [get_ports clk250]
create_clock -name clk250_buffered -period $period [get_ports clk250_buffered]
# 50 ps clock edges at the pins
set_input_transition 0.05 [get_ports {clk250 clk250_buffered}]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks {clk250 clk250_buffered}]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the converter launches each word and wsync 1 ns after the clk250 rise at the pins, with 100 ps edges
set word_inputs [get_ports {w[*] wsync}]
set_input_delay 1.0 -clock clk250 $word_inputs
set_input_transition 0.1 $word_inputs

# asynchronous inputs
set async_inputs [get_ports {sck csn mosi cmp_out bias_ok}]
set_input_delay 0.0 -clock clk250 $async_inputs
set_input_transition 0.1 $async_inputs
# sck, csn, mosi, cmp_out and bias_ok change at any time and reach only the first flop of a two-flop synchroniser
set_max_delay $period -ignore_clock_latency -from $async_inputs
# the synchroniser's second flop takes the hold risk, so these inputs have no hold check
set_false_path -hold -from $async_inputs

# reset
set_input_delay 0.0 -clock clk250 [get_ports rst_n]
set_input_transition 0.1 [get_ports rst_n]
# rst_n asserts at any time and reaches only the clear pins of the two reset synchronisers, whose
# second flop releases the rest of the logic on clk250
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
# the clear pins of the reset synchronisers take the release unsynchronised, so rst_n has no removal check
set_false_path -hold -from [get_ports rst_n]

# the hook after the clock tree sources this file inside a proc, so the figures live in a namespace
namespace eval mertx {
  # tx_clkbuf at code 32 behind the clk250 pin, and tx_mux84 behind it, in ns, from
  # signoff sim signoff/mertx.toml phase --corner ss|ff --samples 0 (schematic netlists):
  # clk250_delay_ps at ss and ff, and the larger of the two corners' clk250_duty_error_ps and
  # mux84_delay_min_ps
  variable clkbuf_delay [dict create slow 0.4631 fast 0.3206]
  variable duty_error [expr { max(0.0035, 0.0368) }]
  variable latch_close [expr { max(0.2275, 0.1254) }]

  # tx_mux84's select reaches its mux and latch stages two gates behind its clk250 pin, so a byte
  # there with the pin's fall meets the mux, and the latches close before q first moves
  variable mux84_setup 0.0
}

# clk250_buffered is the tx_clkbuf output that also clocks tx_mux84, so it launches b0..b7 and
# tx_mux84 takes them from one buffer, whose delay must not be taken early for one and late for the
# other. Each sign-off session takes its own process's delay (slow with ss, fast with ff). The
# flow's own session holds both corners and takes the ss delay, the later one, which is the harder
# for the hold of the clk250 to clk250_buffered transfer at the fast corner.
if { [info exists ::env(MERTX_CORNER)] } {
  set_clock_latency -source [dict get $mertx::clkbuf_delay $::env(MERTX_CORNER)] [get_clocks clk250_buffered]
} else {
  set_clock_latency -source [dict get $mertx::clkbuf_delay slow] [get_clocks clk250_buffered]
}

# b0..b7 leave on the buffered rise. tx_mux84 passes b0..b3 from the buffered fall half a cycle
# later, which comes early by the clock's duty error, and its b4..b7 latches close after the
# buffered rise, so a full-cycle check would accept a b0 that comes after lane 0 has taken it.
set bytes [get_ports {b[*]}]
set_output_delay [expr { $mertx::mux84_setup + $mertx::duty_error }] -max -clock clk250_buffered -clock_fall $bytes
set_output_delay [expr { -$mertx::latch_close }] -min -clock clk250_buffered -add_delay $bytes

# tx_mux84 inputs: b0 is its largest gate (10.5 um at 0.15 um), with 200 um of route at 0.1 fF/um
set_load 0.04 [get_ports {b[*]}]

# codes, enables, strobe and miso are read as levels or resynchronised, so they only settle inside the cycle
set static_outputs [get_ports {miso cmp_clk trim0[*] trim1[*] trim2[*] trim3[*] swing[*] pe_en pe_i[*] pe_dur[*] drv_en bias_en}]
set_output_delay 0.0 -clock clk250 $static_outputs
set_load 0.02 $static_outputs
