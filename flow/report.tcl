# one corner a session, so no generated latency or derate mixes two corners
set corner $::env(MERTX_CORNER)
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(MERTX_SDC)

puts "== corner $corner"

puts "== design"
report_design_area
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER CORE_ANTENNACELL ENDCAP} } {
    continue
  }
  incr cells
}
puts "cells $cells"
puts "flops [llength [all_registers -edge_triggered]]"

puts "== check"
check_setup -verbose

puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "== byte setup"
report_checks -path_delay max -to [get_ports {b[*]}] -format end -group_path_count 8 -endpoint_path_count 1 -digits 4

puts "== byte hold"
report_checks -path_delay min -to [get_ports {b[*]}] -format end -group_path_count 8 -endpoint_path_count 1 -digits 4

# the tx_clkbuf delay of the other process, which no die has together with this corner's cells,
# for the record
set other [dict get {slow fast fast slow} $corner]
set_clock_latency -source [dict get $mertx::clkbuf_delay $other] [get_clocks clk250_buffered]

puts "== crossed worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set_clock_latency -source [dict get $mertx::clkbuf_delay $corner] [get_clocks clk250_buffered]

puts "== setup path"
report_checks -path_delay max -format full_clock_expanded -fields {fanout capacitance slew} -digits 4

puts "== hold path"
report_checks -path_delay min -format full_clock_expanded -fields {fanout capacitance slew} -digits 4

puts "== end"
