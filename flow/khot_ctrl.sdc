set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]

# osc carries one pulse of about 100 ns each oscillator period, 2 us at the shortest
create_clock -name osc -period 2000.0 -waveform {0.0 100.0} [get_ports osc]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# host ports
# The host runs on clk, so start, window and monitor arrive 20% of the period after the mean clock
# arrival at the registers, and the outputs must reach the host 20% of the period before the
# next edge. The minimums are 0, which takes no credit for the host's clock-to-output delay and
# gives it no hold time.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set host_inputs [get_ports {start window monitor}]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# crossings, bounded by max delays rather than clock groups
# The osc toggle is caught by a two-flop synchroniser on clk. reset_n releases the osc flop at
# any point of the osc cycle, and an edge taken or missed there falls in the settle wait, which
# ignores osc. Each crossing gets 10 ns from register to register and no hold check, which leaves
# the synchroniser the rest of the period to resolve. -ignore_clock_latency is OpenSTA's
# equivalent of a -datapath_only bound.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks osc] -to [get_clocks clk]
set_false_path -hold -from [get_clocks osc] -to [get_clocks clk]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks osc]
set_false_path -hold -from [get_clocks clk] -to [get_clocks osc]

# enable is an asynchronous reset with no input delay, released through the two-flop reset
# synchroniser, so only its path to the reset pins is bounded, like a crossing
set_max_delay 10.0 -ignore_clock_latency -from [get_ports enable]
