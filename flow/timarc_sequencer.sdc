# Timarc sequencer constraints

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Drive and load the ports
set data_inputs [get_ports {cmp_high cmp_low trim[*]}]
set clears [get_ports {rst_n en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs $clears]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

# Comparator decisions
# The strobe rises at mid-period and a decision takes at most 10 ns, so the
# outputs settle between 50 ns and 60 ns after the rising edge.
set_input_delay -max 60.0 -clock clk [get_ports {cmp_high cmp_low}]
set_input_delay -min 50.0 -clock clk [get_ports {cmp_high cmp_low}]

# Trim pins from the tester's register
set_input_delay -max 20.0 -clock clk [get_ports {trim[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {trim[*]}]

# Phase driver, trim DAC and code outputs
# Every output must settle inside the phase driver's early blank. The narrowest blank of the three
# corners (ss, phases bench) sets the output delay, and the row blank_early_min holds it.
set blank_early_min 2.8
set_output_delay -max [expr {$period - $blank_early_min}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Asynchronous clears
# en and rst_n clear every register at once, clock or not, and the rise of en
# reaches the state only through the two-flop synchronizer, so the release
# keeps a bound on its spread and no hold check. The zero input delay only
# starts their paths, and the bound replaces the recovery check.
set_input_delay 0.0 -clock clk $clears
set_max_delay 10.0 -ignore_clock_latency -from $clears
set_false_path -hold -from $clears
