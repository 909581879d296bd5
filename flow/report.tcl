# CHECKS FOR THE FLOW BENCH
# Runs at the end of the final report, after extraction, with the clock propagated. Each section holds the
# stock report text that benches/flow.py reads.
set addr_flops [get_cells {addr*}]
if { [llength $addr_flops] != 32 } {
  error "found [llength $addr_flops] addr flops, expected 32"
}

set sections {
  setup_slow   {report_checks -path_delay max -corner slow -digits 3}
  setup_fast   {report_checks -path_delay max -corner fast -digits 3}
  hold_slow    {report_checks -path_delay min -corner slow -digits 3}
  hold_fast    {report_checks -path_delay min -corner fast -digits 3}
  half_cycle   {report_checks -path_delay max -corner slow -fall_from [get_clocks clk] -to $addr_flops -digits 3}
  q_input      {report_checks -path_delay max -corner slow -from [get_ports {q[*]}] -digits 3}
  q_input_hold {report_checks -path_delay min -corner fast -from [get_ports {q[*]}] -digits 3}
  power_slow   {report_power -corner slow -digits 6}
  power_fast   {report_power -corner fast -digits 6}
  area         {report_design_area}
  cells        {report_cell_usage}
}

set channel [open [file join $::env(REPORTS_DIR) tutsa_checks.rpt] w]
foreach {name command} $sections {
  sta::redirect_string_begin
  eval $command
  puts $channel "## $name"
  puts $channel [sta::redirect_string_end]
}
close $channel
