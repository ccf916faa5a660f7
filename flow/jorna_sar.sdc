# Timing of jorna_sar: the tester's clock at its fastest, 25 MHz, at slow and fast corners with a 5% derate.
current_design jorna_sar

set period 40.0
create_clock -name clk -period $period [get_ports clk]

# Each corner's delays 5% either way, on cells and nets alike.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs (tester lines and the comparator) and outputs (into the DAC's buffers) change from the same
# clock edge, and cross a board or a short run of wire: 20% of the period for each side's part of the
# path, and at least 1 ns (2.5%) before an input moves after the edge, so that a hold check remains.
set io_max [expr {0.20 * $period}]
set io_min [expr {0.025 * $period}]
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max $io_max $inputs
set_input_delay -clock clk -min $io_min $inputs
set_output_delay -clock clk -max $io_max [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Drive and load at the edge: a mid-size buffer in, the input of a DAC buffer plus wire (10 fF) out.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]
