# ============================================================================
# constraint.sdc : sram_cal timing at 100 MHz
# ============================================================================

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_transition  0.10 [get_clocks clk]

set user_inputs [get_ports {addr_in[*] din_in[*] we_in}]
set core_inputs [get_ports {addr[*] din[*] we code[*] ref_we cal}]

# User pins
# The macro's pins must be stable from 1.0 ns before to 0.3 ns after the
# rising edge. The controller passes them on combinationally and keeps
# 0.6 ns of that setup for itself, leaving 0.4 ns for the core's registers.
set_input_delay -clock clk -max 9.0 $user_inputs
set_input_delay -clock clk -min 0.3 $user_inputs

# Reset
set_input_delay -clock clk -max 0.0 [get_ports reset]
set_input_delay -clock clk -min 0.0 [get_ports reset]

# Margin result
# margin_ok is taken as valid 3.0 ns after the rising edge, 1 ns later than
# the slowest access to dout of the macro (1.965 ns at ss_cold in the march
# of clean-clone run C9, extracted cells), which also includes the output
# stage. The precharge that follows the falling edge clears it, taken as no
# sooner than 0.2 ns after that edge. Neither figure comes from a simulation
# of the core.
set_input_delay -clock clk -max 3.0 [get_ports margin_ok]
set_input_delay -clock clk -clock_fall -min 0.2 -add_delay [get_ports margin_ok]

# Core side and cal_done
set_output_delay -clock clk -max  0.4 $core_inputs
set_output_delay -clock clk -min -0.3 $core_inputs
set_output_delay -clock clk -max  1.0 [get_ports cal_done]
set_output_delay -clock clk -min -0.3 [get_ports cal_done]

# Pin drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $core_inputs
set_load 0.020 [get_ports cal_done]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
