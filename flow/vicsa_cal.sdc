# Vicsa calibration logic constraints

# Clock
create_clock -name CLK -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports as the macro bench does
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {REQ Q[*]}]
set_load 0.005 [all_outputs]

# Every port budget counts from the rising edge at the CLK pin, because the
# core's access and strobe times count from there. The registers of the
# logic all run on the falling edge, 10 ns later.

# Q comes from the amplifiers' output latches, which a calibration read
# strobes exactly as a normal read. The Vicsa datasheet gives clock to Q of
# 8.31 ns at most at ss, 0 C and 1.3 V (Operation, Timing at the pins). Q
# then holds until the next read's strobe.
set_input_delay -clock CLK -max 8.3 [get_ports {Q[*]}]
set_input_delay -clock CLK -min 1.0 [get_ports {Q[*]}]

# REQ changes with the other inputs, 2 ns after the rising edge in every
# bench (18 ns of setup in the same table).
set_input_delay -clock CLK -max 2.0 [get_ports REQ]
set_input_delay -clock CLK -min 0.5 [get_ports REQ]

# RST_N is asynchronous and released through the two-stage synchroniser.
# Its assertion must still reach both stages within half a cycle.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# T passes a kit buffer and the amplifier's own inverters, about 3 ns at ss
# and 1.3 V, to the trim switches, and must be there when SEN opens after
# the next rising edge. It must not change before the strobe of the read
# that tests the previous code, 5 ns after that read's rising edge.
set_output_delay -clock CLK -max 3.0 [get_ports {T[*]}]
set_output_delay -clock CLK -min -5.0 [get_ports {T[*]}]

# CAL enters one of the core's input latches, which closes at the rising
# edge behind the core's clock buffer
set_output_delay -clock CLK -max 1.0 [get_ports CAL]
set_output_delay -clock CLK -min -1.0 [get_ports CAL]

# READY goes to a rising-edge register in the user's logic, 4 ns away
set_output_delay -clock CLK -max 4.0 [get_ports READY]
set_output_delay -clock CLK -min 0.0 [get_ports READY]
