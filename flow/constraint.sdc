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

# en, start and trip are asynchronous and each enters a two-flop
# synchroniser, and offset is a static pin, so no path from them is timed.
# Timed against the clock with a zero minimum delay, they drew hold buffers
# that only made up for the clock tree's insertion delay.
set_false_path -from [get_ports {en start trip offset[*]}]
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0         [all_outputs]
