# epicascode controller timing

# The platform reads clk_period to set the synthesis clock.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the sequencer and the bias block at 30% of the period each
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derate cells and nets by 5% on both sides
set_timing_derate -early 0.95
set_timing_derate -late 1.05
