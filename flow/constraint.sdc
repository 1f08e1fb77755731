# Trim logic constraints

# Sequencer clock from the periphery, 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]

# Jitter of the tester's clock and skew left by the tree
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Tester pins, which change 0.5 to 3 ns after the clock edge
set tester_pins [get_ports {reset search code_in[*] injections[*] hold[*]}]
set_input_delay -clock clk -max 3.0 $tester_pins
set_input_delay -clock clk -min 0.5 $tester_pins

# The hit line comes from the column at any time, and a two-stage synchroniser takes it.
# Its input delay only clocks the port, and the bound below replaces the cycle check.
set_input_delay -clock clk 0.0 [get_ports hit]
# Bound the hit line's wire to the synchroniser's first stage
set_max_delay 2.0 -ignore_clock_latency -from [get_ports hit]
# No hold check on the asynchronous hit line
set_false_path -hold -from [get_ports hit]

# Pixel strobes and trim code, settled at the pixel's switches 2 ns before the next edge
set strobes [get_ports {arm az inj trim[*]}]
set_output_delay -clock clk -max 2.0 $strobes
set_output_delay -clock clk -min 0.0 $strobes

# Result lines, sampled by the tester with 2 ns of setup and 0.5 ns of hold
set results [get_ports {done low high}]
set_output_delay -clock clk -max 2.0 $results
set_output_delay -clock clk -min -0.5 $results

# Derates of 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
