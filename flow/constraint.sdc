# cotter_cal constraints

current_design cotter_cal

set clk_period 100
set io_delay 20

# 10 MHz clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
# The trim DAC, the mux and the comparator settle on a new code within the 80 ns left of the cycle.
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# cmp is the comparator's output, asynchronous to clk, and only cmp_q samples it. It keeps a
# modest input delay as a bound, and no hold check, because it can change at any point of the cycle.
set_input_delay -max $io_delay -clock clk [get_ports cmp]
set_input_delay -min 0 -clock clk [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# rst_n is asserted asynchronously, and sync1 and sync2 retime its release. Every other register
# holds its reset value until sync2 rises two edges later, so no path from rst_n is timed.
set_false_path -from [get_ports rst_n]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
