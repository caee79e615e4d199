current_design sar

# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# 5 % DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# en and bias_ready clear every register at once and are released through the
# two-flop synchroniser, so no path from them is timed.
set_false_path -from [get_ports {en bias_ready}]

# COMPARATOR
# cmp changes after the comparator's clock gate, latch and SR latch have
# followed a rising edge, at least 1 ns after it, and is read at the next
# rising edge. The latest change is the comparator decision row's 24 ns, the
# clock's high phase.
set_input_delay -clock clk -max 24 [get_ports cmp]
set_input_delay -clock clk -min 1 [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {cmp en bias_ready}]

# OUTPUTS
# trim, cmp_en and done must settle within 5 ns of the rising edge, so the trim
# DAC and the IF chain keep the rest of the cycle.
set_output_delay -clock clk -max 45 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]
