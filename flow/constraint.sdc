# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the Bertemp sequencer
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 125
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# en, start and trip are asynchronous and pass two-flop synchronisers, so
# their delays only keep the ports constrained.
set_input_delay  -clock clk -max $io_delay [all_inputs -no_clocks]
set_input_delay  -clock clk -min 0         [all_inputs -no_clocks]
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0         [all_outputs]
