# CLOCK
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PORT BUDGETS
# The bitstream's 100 ns is a budget, not a measured delay. The comparator
# decides in phase 1, and the DAC driver takes the same decision from the latch
# when phase 2 starts, a non-overlap gap after the clock's falling edge. So bs,
# the latch's buffered output, settles within about half a period of the rising
# edge in a working loop, and the budget is that half period.
# The reset and the sequencer's settings come from the microcontroller, which
# also samples word, valid and tag.
# ch feeds the multiplexer's retiming flip-flops, whose clock is clk delayed by
# 10 to 40 ns. ch must settle within 10 ns of the edge, so that they take it in
# the cycle in which it changes.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set settings [get_ports {reset fixed fixed_channel* visit_words*}]
set results [get_ports {word* valid tag*}]

set_input_delay {*}$outside -max 100 [get_ports bitstream]
set_input_delay {*}$outside -min 1 [get_ports bitstream]

set_input_delay {*}$outside -max 60 $settings
set_input_delay {*}$outside -min 0 $settings

set_output_delay {*}$outside -max 60 $results
set_output_delay {*}$outside -min 0 $results

set_output_delay {*}$outside -max 190 [get_ports ch*]
set_output_delay {*}$outside -min 0 [get_ports ch*]
