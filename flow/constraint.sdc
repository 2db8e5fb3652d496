# notch_cal: 40 MHz calibration logic of bpsdm, for the stock OpenROAD flow (ihp-sg13g2).
# The flow reads this file at every stage; flow/run.py reads it again, one Liberty corner at a time,
# on the routed layout with its extracted parasitics, and prints the slack it gives.
current_design notch_cal

set clk_period 25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The comparator and the stored codes come from blocks clocked by the same clk; a fifth of the
# period each way for the block's ports.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# 5% on-chip variation on cells and nets, applied to every slack that is printed
set_timing_derate -early 0.95
set_timing_derate -late 1.05
