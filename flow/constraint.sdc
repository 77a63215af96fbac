current_design sh_seq

set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports {ready rst run rngq}]
set_load 0.05 [get_ports pd]

# The neighbours take clk straight from the port, so the budgets count from the clock at the port and not
# from the tree. The outputs must settle before the next rising edge, 250 ns after the falling edge that
# launches them, less a tenth of the period.
set_input_delay -max [expr {0.1 * $period}] -clock clk [get_ports range]
set_input_delay -min 0 -clock clk [get_ports range]
set_output_delay -max [expr {0.1 * $period}] -clock clk [get_ports {ready rst run rngq}]
set_output_delay -min 0 -clock clk [get_ports {ready rst run rngq}]

# en and pok are asynchronous and the reset release is synchronised by two stages, so their paths keep
# a bound in place of the clocked checks, and no hold or removal check. pd follows en through one gate.
set_input_delay 0 -clock clk [get_ports {en pok}]
set_output_delay 0 -clock clk [get_ports pd]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en pok}]
set_false_path -hold -from [get_ports {en pok}]
