# Decimator constraints

source /opt/signoff/sdc.tcl

# Clock
set clk_period 97.65625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load the ports
set inputs [get_ports {bit_in rst_n}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports against the mean clock arrival
set outside [at_mean_arrival clk]

# The comparator's latch sets BIT after the falling edge of CLK (decision
# at most 5 ns, plus the phase gap and wiring), so it is timed from that edge.
# The reset is taken to be released on the same edge by a synchroniser like
# the modulator's.
set_input_delay {*}$outside -clock_fall -max 10.0 $inputs
set_input_delay {*}$outside -clock_fall -min 1.0 $inputs

# Leave a third of the period to the logic that reads DATA and VALID
set_output_delay {*}$outside -max 30.0 $outputs
set_output_delay {*}$outside -min 0.5 $outputs
