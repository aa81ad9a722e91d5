current_design tafra_seq

# CLOCK
# The macro's clock gate (sg13g2_nand3b_1) drives clk.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_nand3b_1 -pin Y [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# PD and core_ok are asynchronous to clk. Either one clears every flop directly, and its release
# reaches the counter only through the two-flop synchroniser, so their delays below are budgets that
# bound the recovery, removal and output paths rather than a known arrival.
set async_inputs [get_ports {pd core_ok}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $async_inputs
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $async_inputs
set_input_delay -clock clk -min 0.0 $async_inputs

# OUTPUTS
# READY also stops the macro's clock gate, so it must settle within the half period after each edge
# of clk, while CLK is still low. fshort drives only the filter's short switch.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports ready]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports fshort]
set_output_delay -clock clk -min 0.0 [all_outputs]
