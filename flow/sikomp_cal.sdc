# Constraints of the calibration logic, 50 MHz

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n cal dec}]
set_load 0.02 [all_outputs]

# dec is the SR latch's output, which settles a decision delay after the rising edge, 4 ns at most.
# Hold takes no credit for that delay (min 0), because a large input decides faster than any figure
# we measure.
set_input_delay -clock clk -max 4.0 [get_ports dec]
set_input_delay -clock clk -min 0.0 [get_ports dec]

# rst_n and cal are asynchronous to clk and each meets a two-flop synchronizer first, so no hold or
# removal check applies. We keep a loose bound of half a period on their wires instead of a false path.
set_input_delay -clock clk 0.0 [get_ports {rst_n cal}]
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from [get_ports {rst_n cal}]
set_false_path -hold -from [get_ports {rst_n cal}]

# trim and half steer the trim DAC, which must settle within the same cycle, and done is read by the
# microcontroller at the next edge. We give them 2 ns after the edge.
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
