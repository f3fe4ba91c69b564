# Trim engine: clk is the tester's clock and also the macro's CLK during a trim

set period 10.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Macro pins. The macro takes CLK straight from the tester, not through our tree, so the delays
# count from the clk port rather than from the mean arrival at our registers.
# Setup and hold at the macro's pins, worst over typ, slow, fast, sf and fs: CS setup and D hold
# at slow (input_timing bench, run of 2026-12-25, 40 ps search window)
set macro_setup 0.420
set macro_hold 0.659
# Clock-to-data at code 0, ss, 0.9 V, 27 C (trim bench, CI run of the fourth cut, ctd_code0_ns)
set macro_clock_to_data 7.622
# Q holds the last read word until the next read completes, so it never changes before the edge.
set macro_q_earliest 0.0

set macro_inputs [get_ports {mem_cs mem_we mem_addr[*] mem_d[*] mem_trim[*]}]
set_output_delay -clock clk -max $macro_setup $macro_inputs
set_output_delay -clock clk -min [expr {-$macro_hold}] $macro_inputs
set_input_delay -clock clk -max $macro_clock_to_data [get_ports {mem_q[*]}]
set_input_delay -clock clk -min $macro_q_earliest [get_ports {mem_q[*]}]

# The tester changes rst_n and test on the falling edge of clk, so that the switch of the macro's
# pins from the system to the engine stays clear of the macro's hold window.
set outside [expr {0.2 * $period}]
set tester_inputs [get_ports {rst_n test}]
set_input_delay -clock clk -clock_fall -max $outside $tester_inputs
set_input_delay -clock clk -clock_fall -min 0 $tester_inputs
# The procedure holds sys_cs low while test moves, and the engine keeps mem_cs low until the edge
# after test rises, so the macro takes no access from the switch itself.
set_false_path -from [get_ports test] -to $macro_inputs
set_output_delay -clock clk -max $outside [get_ports {done pass code[*]}]
set_output_delay -clock clk -min 0 [get_ports {done pass code[*]}]

# In system mode the macro runs on the system's clock, not on clk, so the system pins' way
# through the engine to the macro is the system's to time.
set system_inputs [get_ports {sys_cs sys_we sys_addr[*] sys_d[*] sys_trim[*]}]
set_input_delay -clock clk 0 $system_inputs
set_false_path -from $system_inputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# a macro pin with its wire, and the tester's probe
set_load 0.010 [all_outputs]
