# Worst setup and hold slack of the routed engine at the slow and fast Liberty corners, from its extracted SPEF

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(RESULTS)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(BOWLATCH_ROOT)/flow/trim_engine.sdc
read_spef $results/6_final.spef

puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"
foreach corner {slow fast} {
  puts "corner $corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "corner $corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4
}

# register to register alone, for scaling to the tester's supply
set reg_paths [find_timing_paths -from [all_registers] -to [all_registers] -path_delay max -corner slow]
puts "corner slow register setup [format %.4f [get_property [lindex $reg_paths 0] slack]]"
set q_paths [find_timing_paths -from [get_ports {mem_q[*]}] -path_delay max -corner slow]
puts "corner slow mem_q setup [format %.4f [get_property [lindex $q_paths 0] slack]]"
set out_paths [find_timing_paths -from [all_registers] -to [get_ports {mem_cs mem_we mem_addr[*] mem_d[*] mem_trim[*]}] -path_delay max -corner slow]
puts "corner slow macro inputs setup [format %.4f [get_property [lindex $out_paths 0] slack]]"
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "antenna violations [check_antennas]"
