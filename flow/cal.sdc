# ----------------------------------------------------------------------------
# cal.sdc  Calibration logic timing constraints
# ----------------------------------------------------------------------------

current_design cal

# Clock
create_clock -name clk -period 15.625 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the clk pin, which also clocks the modulator's
# quantizer. dout is launched by its slave latch, which opens on the falling
# edge, so it settles about half a period after the rising edge. The window of
# 0.50 to 0.61 periods holds the extracted loop delay (0.51 to 0.53 periods
# at every corner) with about 1.2 ns to spare for the dout driver.
set_input_delay  -clock clk -min 7.80 [get_ports dout]
set_input_delay  -clock clk -max 9.50 [get_ports dout]

# Start and reset release
set_input_delay  -clock clk -min 1.00 [get_ports {start rst_n}]
set_input_delay  -clock clk -max 5.00 [get_ports {start rst_n}]

# Trim code, status
set_output_delay -clock clk -min 0.00 [get_ports {trim[*] busy done}]
set_output_delay -clock clk -max 5.00 [get_ports {trim[*] busy done}]
