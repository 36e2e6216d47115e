# Test register timing
# tclk runs at 10 MHz from the tester. tload is a clock of its own: the register takes the word on
# its rising edge and applies it on its falling edge, with tclk stopped for a period either side,
# so the two clocks are asynchronous. rst_n is asynchronous, and the selects drive level shifters.
create_clock -name tclk -period 100 [get_ports tclk]
create_clock -name tload -period 400 [get_ports tload]
set_clock_groups -asynchronous -group {tclk} -group {tload}

set_input_delay 20 -clock tclk [get_ports tdi]
set_false_path -from [get_ports rst_n]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {tdi tclk tload rst_n}]
