# vouchop_cal constraints, 1 MHz calibration clock

current_design vouchop_cal

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Latch decision
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Controls to the amplifier
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en and pok are asynchronous. Their fall clears the synchroniser, and so every register, at
# once, and their rise is retimed by the two synchroniser stages. We keep a loose bound on
# these paths instead of a full false path, and drop their hold and removal checks.
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from [get_ports {en pok}]
set_false_path -hold -from [get_ports {en pok}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
