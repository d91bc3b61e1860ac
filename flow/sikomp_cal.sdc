# Constraints of the calibration logic, 50 MHz

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n cal dec mode en hyst[*]}]
set_load 0.02 [all_outputs]

# dec is the SR latch's output, which settles a decision delay after the rising edge, 4 ns at most.
# Hold takes no credit for that delay (min 0), because a large input decides faster than any figure
# we measure. In continuous mode dec has no timing to clk and only its synchronizer's first flop reads
# it, so these bounds are tighter than that path needs.
set_input_delay -clock clk -max 4.0 [get_ports dec]
set_input_delay -clock clk -min 0.0 [get_ports dec]

# rst_n, cal, en and mode are asynchronous to clk. rst_n and en reach reset pins (en only that of the
# sleep flag, which is synchronized after it), and cal and mode the first flop of a synchronizer, so no
# hold or removal check applies on the way into the flops. We keep a loose bound of half a period on those
# wires instead of a false path.
set async_inputs [get_ports {rst_n cal en mode}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from $async_inputs -to [all_registers]
set_false_path -hold -from $async_inputs -to [all_registers]

# en, mode and hyst also reach done and group without a flop, so those change with clk stopped. With an
# input delay of 0 and the output delay below, such a path must be through within 2 ns.
set_input_delay -clock clk 0.0 [get_ports {hyst[*]}]

# trim and half steer the trim DAC, which must settle within the same cycle, done is read by the
# microcontroller at the next edge, and the group enables switch the hysteresis units. We give them 2 ns
# after the edge.
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
