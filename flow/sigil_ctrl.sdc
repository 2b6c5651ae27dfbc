# CLOCK
set period 976.6
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
} else {
    set_clock_transition 0.15 [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [list [get_ports pd] [get_ports osr*] [get_ports comp]]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk] $inputs]
set_load 0.02 $outputs
set_max_transition 1.5 [current_design]

# INPUTS
# D changes shortly after CLK rises, once the strobe has fired. It is budgeted at 480 ns, which
# still leaves the ones adder 8 ns before the falling edge samples it.
set_input_delay -clock clk -max 480 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports comp]

# ASYNCHRONOUS INPUTS
set_input_delay -clock clk 0 [get_ports pd]
set_input_delay -clock clk 0 [get_ports osr*]
# PD release: no removal check, since every register but a synchroniser holds its reset value for two edges
set_false_path -hold -from [get_ports pd]
# PD release has no edge relation to CLK, so recovery is replaced by a 20 ns bound on its spread
set_max_delay 20 -ignore_clock_latency -from [get_ports pd]
# OSR enters a two-flop synchroniser, so it has no hold check
set_false_path -hold -from [get_ports osr*]
# OSR has no edge relation to CLK, so its setup is replaced by a 20 ns bound on its spread
set_max_delay 20 -ignore_clock_latency -from [get_ports osr*]

# OUTPUTS
# The clock generator samples RST as P2 begins, when CLK falls, and the microcontroller reads
# EOC and DOUT on its own clock. Every output must settle 100 ns before CLK falls.
set_output_delay -clock clk -clock_fall -max 100 $outputs
set_output_delay -clock clk -clock_fall -min 0 $outputs
