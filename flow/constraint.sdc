# Decimator constraints

current_design sinc3_decimate64

# Modulator clock, 64 MHz
create_clock -name clk -period 15.625 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates of 5%, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The modulator changes q shortly after the falling clock edge, so it arrives half a period after the rising edge.
set_input_delay -clock clk -max 10.0 [get_ports q]
set_input_delay -clock clk -min 7.8 [get_ports q]

# Reset from a register in the same domain
set_input_delay -clock clk -max 4.0 [get_ports rst]
set_input_delay -clock clk -min 0.5 [get_ports rst]

# Word and strobe to a register in the same domain
set_output_delay -clock clk -max 4.0 [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {data[*] valid}]
