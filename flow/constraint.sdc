# pipe8 correction logic at 10 MHz

create_clock -name clk -period 100.0 [get_ports CLK]
set_clock_uncertainty 0.5 [get_clocks clk]

# The comparators' latches change about 2.5 ns after the CLK edge that strobes them,
# stages 1, 3, 5 and the flash after a falling edge, stages 2, 4 and 6 after a rising one.
set odd_bits [get_ports {S1H S1L S3H S3L S5H S5L F2 F1 F0}]
set even_bits [get_ports {S2H S2L S4H S4L S6H S6L}]
set_input_delay -max 5.0 -clock clk -clock_fall $odd_bits
set_input_delay -min 1.0 -clock clk -clock_fall $odd_bits
set_input_delay -max 5.0 -clock clk $even_bits
set_input_delay -min 1.0 -clock clk $even_bits

# Reset is asserted asynchronously and its release passes a two-register
# synchroniser, so the pin itself is not timed.
set_input_delay 0.0 -clock clk [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# codes read by the system half a period after the rising edge
set_output_delay -max 50.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.01 [all_outputs]
