# ------------------------------------------------------------------------------
# constraint.sdc   clocks, crossings and port budgets of band_trim
# ------------------------------------------------------------------------------

current_design band_trim

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set reference_period 100.0
set divided_period   2.4

create_clock -name clk_ref -period $reference_period [get_ports clk_ref]
create_clock -name fdiv    -period $divided_period   [get_ports fdiv]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# clk_ref and fdiv are asynchronous. The window enable and its acknowledge
# cross through two-flop synchronisers. The counter's clear is an
# asynchronous reset, released while the synchronised enable is still low,
# and the count is captured two reference periods or more after it has
# stopped. Hold means nothing on these paths, but each keeps a bound of one
# fdiv period so that placement cannot stretch a synchroniser's first stage
# or the count bus.
set_max_delay $divided_period -ignore_clock_latency \
    -from [get_clocks clk_ref] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fdiv]

set_max_delay $divided_period -ignore_clock_latency \
    -from [get_clocks fdiv] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk_ref]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# The host logic launches the inputs and captures the outputs on clk_ref
# registers close by. Each side is given a fifth of the period (20 ns) for
# its own logic and wiring, and no hold margin. start is synchronised inside,
# target is held through a search, and rst_n is released on a clk_ref edge.
set inputs  [get_ports {rst_n start target[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

set_input_delay  -clock clk_ref -max 20.0 $inputs
set_input_delay  -clock clk_ref -min  0.0 $inputs
set_output_delay -clock clk_ref -max 20.0 $outputs
set_output_delay -clock clk_ref -min  0.0 $outputs
