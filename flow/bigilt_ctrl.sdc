# CLOCKS
# ref_div runs at 59.4 MHz, but the reference prescaler can run it at up to about 250 MHz while
# the reference starts, so it is constrained at that rate.
create_clock -name ref_div -period 4.0 [get_ports ref_div]
set ref_period [get_property [get_clocks ref_div] period]

# po_div is the PO over 32, at most about 70 MHz.
create_clock -name po_div -period 14.0 [get_ports po_div]

# DERATE
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# CROSSINGS
# The clocks are asynchronous, so no edge of one is timed against the other. Each crossing keeps a
# bound on its data path instead of a clock group, which would leave it unconstrained.
# The window enters each po_div counter through its own two-flop synchroniser, and it and the reset
# release reach the po_div flops within one ref_div period.
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks ref_div] -to [get_clocks po_div]
set_false_path -hold -from [get_clocks ref_div] -to [get_clocks po_div]

# The counts are read only after both counters have stopped for four ref_div cycles.
set_max_delay -ignore_clock_latency [expr {4 * $ref_period}] -from [get_clocks po_div] -to [get_clocks ref_div]
set_false_path -hold -from [get_clocks po_div] -to [get_clocks ref_div]

# INPUTS
# en, bias_ok, ref_ok, key and pwr are asynchronous, from the bias block, the amplitude detector
# and logic on the same die. A quarter of the ref_div period is left for their wires outside the
# block.
set inputs [list [get_ports en] [get_ports bias_ok] [get_ports ref_ok] [get_ports key] [get_ports {pwr[*]}]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay -clock ref_div -max [expr {0.25 * $ref_period}] $inputs
set_input_delay -clock ref_div -min 0.0 $inputs

# OUTPUTS
# The heaviest loads are po_on (a 16x buffer and three 2-input gates of the foot-switch drivers)
# and code[6] (the bank's 8x buffer and inverter), about 30 fF with the wire to the analog block.
set_load 0.04 [all_outputs]
set_output_delay -clock ref_div -max [expr {0.25 * $ref_period}] [all_outputs]
set_output_delay -clock ref_div -min 0.0 [all_outputs]
