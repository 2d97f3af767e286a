# ============================================================================
# klaro_ctrl.sdc  timing constraints of the counting controller
# ============================================================================
current_design klaro_ctrl

set clk_period  20.0
set io_delay    4.0
set io_hold     0.5

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# The fastest ring that the model bench measures over the three corners, 0 to
# 100 C and Ve within +-60 mV is 33.3 MHz (ff at 1.32 V, 0 C, Ve = +60 mV),
# because the CTAT tail runs the rings fastest cold. 12.5 ns (80 MHz) leaves
# a margin of 2.4 over it.
set ring_period 12.5

create_clock -name clk   -period $clk_period  [get_ports clk]
create_clock -name clk_p -period $ring_period [get_ports clk_p]
create_clock -name clk_n -period $ring_period [get_ports clk_n]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Each crossing between these domains is a two-stage synchroniser, or the code
# bus, which clk reads only after both stopped levels have been synchronised.
set_clock_groups -asynchronous -group clk -group clk_p -group clk_n

# ----------------------------------------------------------------------------
# Derating
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set data_inputs [get_ports {rst_n en start fine}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock clk -max $io_delay $data_inputs
set_input_delay  -clock clk -min $io_hold  $data_inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0       [all_outputs]
