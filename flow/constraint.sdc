# Self-test controller timing
current_design kunzite_bist

# Clock: the macro's CLK at 1 MHz
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Macro pins: the registers launch them on the falling edge, and the macro latches them at the
# rising edge. They must settle within 10 ns of the falling edge, which is the launch that the
# macro's benches run, and must not move before that falling edge.
set macro_pins [get_ports {mem_en mem_we mem_oe mem_a[*] mem_d[*]}]
set_output_delay -clock clk -max [expr {$clk_period / 2 - 10}] $macro_pins
set_output_delay -clock clk -min [expr {-$clk_period / 2}] $macro_pins

# Read data: Q settles within the 300 ns access time after the falling edge and is sampled at the
# next falling edge. Q is taken to move as early as the falling edge itself.
set_input_delay -clock clk -clock_fall -max 300 [get_ports {mem_q[*]}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {mem_q[*]}]

# Reset and start come from registers on the rising edge of CLK
set_input_delay -clock clk -max 10 [get_ports {rst_n start}]
set_input_delay -clock clk -min 0 [get_ports {rst_n start}]

# Status outputs: read on the chip's rising edge
set_output_delay -clock clk -max 10 [get_ports {done pass fail}]
set_output_delay -clock clk -min 0 [get_ports {done pass fail}]
